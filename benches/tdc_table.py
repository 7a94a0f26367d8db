#!/usr/bin/env python3
# Usage: python3 benches/tdc_table.py RUN_FOLDER [--corner NAME] [--out FILE]   (RUN_FOLDER: build/<out>/spec/tdc/<corner>_sample_<N> of `signoff sim signoff/olispan.toml tdc --corner ... --samples K --out build/<out>`)
"""Writes the measured TDC tap table of one corner for the logic's
self-checking bench (behavioural TDC): tests/cases/tdc/<corner>.txt.

Source: one run folder of bench `tdc` (benches/tdc.sp, schematic), whose
post script benches/tdc_post.py wrote
  tdc_taps.txt  one line a tap: tap delay_ps t_from_start_ps inl_taps (the
                rising `in` edge of run A; the last tap's delay is nan, as
                no flop follows it), and
  post.log      its printed figures ("name = number"), which signoff keeps.
The seed and whether the kit's mismatch was on are read from the folder's
run.sp (".option seed=N", ".param MC_MM_SWITCH=1"), the sample number from
the folder's name (<corner>_sample_<N>). The corner is the one tdc_taps.txt
names, else the folder's name before "_sample_"; --corner must agree with
the former when given.

Written: '#' comment lines (source, corner, sample and seed, the figures as
the bench printed them: tap_ps, inl_taps, inl_fund_taps, and the table's own
mean, least and greatest delay), then `tap delay_ps` for each tap that has a
next tap (taps 0..N-2 of the N flops: tap i's delay is from flop i's
switching delay to flop i+1's).

The table is written only whole: if a file or a figure is missing, the taps
are not 0..N-1 with N = n_taps, or a tap delay is not a positive number, the
script exits with a message and writes nothing. Python 3, standard library
only.
"""
import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
# figures of benches/tdc_post.py that the table needs
FIGURES = ["n_taps", "tap_ps", "tap_rise_ps", "inl_taps", "inl_fund_taps", "inl_fund_chain_taps", "dnl_taps"]
USAGE = "usage: python3 benches/tdc_table.py RUN_FOLDER [--corner NAME] [--out FILE]"


def fail(msg):
    sys.exit(f"tdc_table: {msg}; no table written")


def args():
    argv = sys.argv[1:]
    opts, pos = {}, []
    while argv:
        a = argv.pop(0)
        if a in ("--corner", "--out"):
            if not argv:
                fail(f"{a} needs a value")
            opts[a] = argv.pop(0)
        elif a in ("-h", "--help"):
            print(__doc__)
            sys.exit(0)
        elif a.startswith("-"):
            sys.exit(USAGE)
        else:
            pos.append(a)
    if len(pos) != 1:
        sys.exit(USAGE)
    return Path(pos[0]), opts


def read(path, what):
    if not path.is_file():
        fail(f"{path} missing ({what})")
    return path.read_text(errors="replace")


def figures(text):
    """The post script's figures, "name = number", the last of each name."""
    got = {}
    for line in text.splitlines():
        m = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got


def taps(text):
    """Comment lines and rows (tap, delay, t_from_start, inl) of tdc_taps.txt."""
    comments, rows = [], []
    for k, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            comments.append(s)
            continue
        w = s.split()
        if len(w) != 4:
            fail(f"tdc_taps.txt line {k}: {len(w)} columns, 4 expected (tap delay_ps t_from_start_ps inl_taps)")
        try:
            row = (int(w[0]), float(w[1]), float(w[2]), float(w[3]))
        except ValueError:
            fail(f"tdc_taps.txt line {k}: not numbers: {s!r}")
        rows.append(row)
    return comments, rows


def rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def main():
    run, opts = args()
    if not run.is_dir():
        fail(f"{run} is no folder")
    comments, rows = taps(read(run / "tdc_taps.txt", "written by benches/tdc_post.py after the figures"))
    post = read(run / "post.log", "the post script's output, kept by signoff")
    if "tdc_post:" in post:
        line = next(x for x in post.splitlines() if "tdc_post:" in x)
        fail(f"the post script reported an error: {line.strip()}")
    fig = figures(post)
    for name in FIGURES:
        if name not in fig:
            fail(f"figure {name} missing from {run / 'post.log'}")
        if not math.isfinite(fig[name]):
            fail(f"figure {name} is {fig[name]}")

    # the taps: 0..N-1, N = n_taps; delays positive but the last (nan)
    n = int(round(fig["n_taps"]))
    if n < 2 or [r[0] for r in rows] != list(range(n)):
        fail(f"tdc_taps.txt holds taps {rows[0][0] if rows else '-'}..{rows[-1][0] if rows else '-'}"
             f" ({len(rows)} lines), the bench printed n_taps = {n}")
    for tap, d, t0, inl in rows[:-1]:
        if not (math.isfinite(d) and d > 0):
            fail(f"tap {tap}: delay {d} ps is not a positive number")
    if not math.isnan(rows[-1][1]):
        fail(f"the last tap ({rows[-1][0]}) has delay {rows[-1][1]}; nan expected (no flop follows it)")
    for (tap, d, t0, _), nxt in zip(rows[:-1], rows[1:]):
        if abs((nxt[2] - t0) - d) > 2e-3:
            fail(f"tap {tap}: delay {d} ps disagrees with t_from_start ({nxt[2] - t0:.4f} ps)")
    delays = [r[1] for r in rows[:-1]]

    # corner, sample, seed, mismatch
    named = None
    for c in comments:
        m = re.match(r"#\s*corner:\s*(\S+)", c)
        if m and not m.group(1).startswith("unknown"):
            named = m.group(1).rstrip(";,")
    folder = run.resolve().name
    m = re.fullmatch(r"(.+?)_sample_(\d+)", folder)
    sample = int(m.group(2)) if m else None
    corner = opts.get("--corner") or named or (m.group(1) if m else folder)
    if named and corner != named:
        fail(f"--corner {corner}, but tdc_taps.txt names corner {named}")
    if not re.fullmatch(r"[\w.-]+", corner):
        fail(f"corner name {corner!r} is no file name")
    sp = read(run / "run.sp", "the deck signoff ran")
    mm = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", sp, re.M | re.I)
    seed = re.search(r"^\.option\s+seed\s*=\s*(\d+)", sp, re.M | re.I)
    at = re.search(r"^\*\s*run at\s+(.+)$", sp, re.M)
    mismatch = bool(mm and mm.group(1) != "0")
    if mismatch:
        what = f"the kit's mismatch, sample {sample if sample is not None else '(number not in the folder name)'}"
        what += f", seed {seed.group(1)}" if seed else ", seed not stated in run.sp"
    else:
        what = "no mismatch (nominal devices)"
    edge = next((c for c in comments if "tau_rise" in c), "")
    tau_rise = re.search(r"tau_rise = (" + NUMBER + r") ps", edge)

    out = Path(opts["--out"]) if "--out" in opts else ROOT / "tests" / "cases" / "tdc" / f"{corner}.txt"
    mean = sum(delays) / len(delays)
    cmd = "python3 benches/tdc_table.py " + rel(run) + (f" --corner {opts['--corner']}" if "--corner" in opts else "")
    lines = [
        f"# Generated by benches/tdc_table.py ({cmd}); do not edit.",
        "# Measured TDC tap table for the logic bench's behavioural TDC, from the tdc bench",
        f"# (benches/tdc.sp, schematic netlist spice/tdc.spice) with {what}.",
        f"# corner: {corner}" + (f" ({at.group(1).strip()})" if at else ""),
        f"# bench figures (benches/tdc_post.py, as printed): n_taps = {n}, tap_ps = {fig['tap_ps']:g}"
        f" (mean tap, rising and falling edges), tap_rise_ps = {fig['tap_rise_ps']:g},",
        f"#   inl_taps = {fig['inl_taps']:g} (INL peak), inl_fund_taps = {fig['inl_fund_taps']:g}"
        f" (INL fundamental), inl_fund_chain_taps = {fig['inl_fund_chain_taps']:g}, dnl_taps = {fig['dnl_taps']:g}",
        "#   (the INL and DNL figures are the worst over rising and falling `in` edges).",
        f"# This table: the rising `in` (DCO) edge, the edge the loop's eps counts; {len(delays)} delays of {n} flops;",
        f"#   mean {mean:.4f} ps, least {min(delays):.4f} ps, greatest {max(delays):.4f} ps"
        + (f" (tau_rise {float(tau_rise.group(1)):.4f} ps)" if tau_rise else "") + ".",
        "# Not included: each flop's own timing offset (note tdc-inl-mismatch).",
        "# columns: tap (0 = nearest REF, q0) delay_ps (from tap i's switching delay to tap i+1's)",
    ]
    lines += [f"{i} {d:.4f}" for i, d in enumerate(delays)]
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=".tdc_table.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(tmp, out)
    except BaseException:
        os.unlink(tmp)
        raise
    print(f"tdc_table: wrote {rel(out)} ({corner}: {len(delays)} delays, mean {mean:.3f} ps,"
          f" {min(delays):.3f}-{max(delays):.3f} ps, inl_taps {fig['inl_taps']:g}, inl_fund_taps {fig['inl_fund_taps']:g})")


if __name__ == "__main__":
    main()
