#!/usr/bin/env python3
# Usage: python3 benches/tdc_table.py TDC_RUN --offsets OFFSET_RUN [--corner NAME] [--out FILE]
#   TDC_RUN:    build/<out>/spec/tdc/<corner>_sample_<N> of `signoff sim signoff/olispan.toml tdc --corner C --samples K --out build/<out>`
#   OFFSET_RUN: build/<out2>/spec/tdc_offset/<corner>_sample_<N> of the same corner and sample (bench tdc_offset)
"""Writes the measured TDC tap table of one corner for the logic's
self-checking bench (behavioural TDC): tests/cases/tdc/<corner>.txt, with
each sense-amplifier flop's own offset included.

Sources, one mismatch sample (the same seed) at one corner:
  TDC_RUN, bench `tdc` (benches/tdc.sp): its post script benches/tdc_post.py
    wrote tdc_taps.txt (one line a tap: tap delay_ps t_from_start_ps
    inl_taps; t_from_start_ps is the tap's switching delay T_i, from the
    chain's crossing of the flop's inputs and its clock on the spine, less
    tap 0's, rising `in` edge of run A) and post.log (its figures);
  OFFSET_RUN, bench `tdc_offset` (benches/tdc_offset.sp): its post script
    benches/tdc_offset_post.py wrote tdc_offsets.txt (one line a tap: tap
    x_ps, the flop's threshold: the flop reports the edge when its inputs
    cross less than x_i after its clock).
Both decks instantiate the TDC's taps first, so the kit draws the same
mismatch on every tap in both; this script checks it: tdc_draws.txt and
ofs_draws.txt (the threshold shifts of every tap's input pair and one
cross-coupled device) must agree, and so must the two run.sp's seed,
mismatch switch and corner.

Effective position. Flop i reports the edge when the REF-to-edge delay is
past E_i = T_i - x_i (T_i from TDC_RUN, x_i from OFFSET_RUN). The table's
delay of tap i is E_(i+1) - E_i. The printed INL (peak, and the fundamental
over one DCO period at 796, 900 and 1000 MHz: the worst, as benches/
tdc_post.py forms inl_fund_taps) is that of E against its least-squares
line; the offsets' rms is that of x_i, in taps of that line's slope.

Written: '#' comment lines (the command, the runs, corner, sample and seed,
the tdc bench's figures, the offsets' and the effective positions'
figures), then `tap delay_ps` for taps 0..N-2 of the N flops.

The table is written only whole: if a file or a figure is missing, the taps
are not 0..N-1 in both runs, or the draws, seeds or corners differ, the
script exits with a message and writes nothing. A delay that is not
positive (flop i+1 switches before flop i: a bubble in the code) or under
10 ps is written as it is, counted in the header and on stderr: the logic
bench refuses such a row. Python 3, standard library only.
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
USAGE = "usage: python3 benches/tdc_table.py TDC_RUN --offsets OFFSET_RUN [--corner NAME] [--out FILE]"


def fail(msg):
    sys.exit(f"tdc_table: {msg}; no table written")


def args():
    argv = sys.argv[1:]
    opts, pos = {}, []
    while argv:
        a = argv.pop(0)
        if a in ("--corner", "--out", "--offsets"):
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


def solve(A, y):
    """Least squares by the normal equations (small, well-conditioned fits)."""
    n = len(A[0])
    M = [[sum(r[i] * r[j] for r in A) for j in range(n)] + [sum(r[i] * v for r, v in zip(A, y))] for i in range(n)]
    for c in range(n):
        piv = max(range(c, n), key=lambda r: abs(M[r][c]))
        M[c], M[piv] = M[piv], M[c]
        for r in range(n):
            if r != c:
                f = M[r][c] / M[c][c]
                M[r] = [a - f * b for a, b in zip(M[r], M[c])]
    return [M[i][n] / M[i][i] for i in range(n)]


def fund(y, P):
    """Amplitude of the period-P sinusoid in y, fitted with a constant and a slope."""
    A = [[1.0, i, math.cos(2 * math.pi * i / P), math.sin(2 * math.pi * i / P)] for i in range(len(y))]
    c = solve(A, y)
    return math.hypot(c[2], c[3])


def inl_figures(E):
    """(tau, INL list, peak, fundamental over one period (worst of 796/900/1000 MHz), over the chain)."""
    n = len(E)
    a, b = solve([[1.0, i] for i in range(n)], E)
    inl = [(e - (a + b * i)) / b for i, e in enumerate(E)]
    fw, fc = [], []
    for f in (796e6, 900e6, 1000e6):
        P = 1.0 / (f * b * 1e-12)
        fw.append(fund(inl[:min(n, int(math.floor(P)) + 1)], P))
        fc.append(fund(inl, P))
    return b, inl, max(abs(x) for x in inl), max(fw), max(fc)


def run_facts(run, what):
    """seed, mismatch on, the corner line of a run folder's run.sp."""
    sp = read(run / "run.sp", f"the deck signoff ran ({what})")
    mm = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", sp, re.M | re.I)
    seed = re.search(r"^\.option\s+seed\s*=\s*(\d+)", sp, re.M | re.I)
    at = re.search(r"^\*\s*run at\s+(.+)$", sp, re.M)
    return (seed.group(1) if seed else None, bool(mm and mm.group(1) != "0"), at.group(1).strip() if at else None)


def draws(path, what):
    got = {}
    for line in read(path, what).splitlines():
        m = re.fullmatch(rf"\s*(@\S+)\s*=\s*({NUMBER})\s*", line)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    return got


def main():
    run, opts = args()
    if not run.is_dir():
        fail(f"{run} is no folder")
    if "--offsets" not in opts:
        fail("--offsets OFFSET_RUN missing: the table must carry each flop's offset (bench tdc_offset)")
    orun = Path(opts["--offsets"])
    if not orun.is_dir():
        fail(f"{orun} is no folder")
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

    # the taps: 0..N-1, N = n_taps
    n = int(round(fig["n_taps"]))
    if n < 2 or [r[0] for r in rows] != list(range(n)):
        fail(f"tdc_taps.txt holds taps {rows[0][0] if rows else '-'}..{rows[-1][0] if rows else '-'}"
             f" ({len(rows)} lines), the bench printed n_taps = {n}")
    for (tap, d, t0, _), nxt in zip(rows[:-1], rows[1:]):
        if abs((nxt[2] - t0) - d) > 2e-3:
            fail(f"tap {tap}: delay {d} ps disagrees with t_from_start ({nxt[2] - t0:.4f} ps)")
    T = [r[2] for r in rows]

    # the flops' thresholds
    opost = read(orun / "post.log", "the tdc_offset post script's output, kept by signoff")
    if "tdc_offset_post:" in opost:
        line = next(x for x in opost.splitlines() if "tdc_offset_post:" in x)
        fail(f"the offset post script reported an error: {line.strip()}")
    ofig = figures(opost)
    for name in ("ofs_taps", "ofs_rms_ps", "ofs_bracket_ps", "ofs_search_lo_ps", "ofs_search_hi_ps"):
        if name not in ofig or not math.isfinite(ofig[name]):
            fail(f"figure {name} missing from {orun / 'post.log'}")
    if ofig["ofs_search_lo_ps"] <= 0 or ofig["ofs_search_hi_ps"] <= 0:
        fail("a threshold lies at the end of the offset search's reach")
    x = {}
    for k, line in enumerate(read(orun / "tdc_offsets.txt", "written by benches/tdc_offset_post.py").splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        try:
            x[int(w[0])] = float(w[1])
        except (ValueError, IndexError):
            fail(f"tdc_offsets.txt line {k}: not `tap x_ps`: {line.strip()!r}")
    if sorted(x) != list(range(n)):
        fail(f"tdc_offsets.txt holds {len(x)} taps, the tdc bench {n}")
    X = [x[i] for i in range(n)]

    # the same sample: seed, mismatch, corner, and the draws themselves
    f1, f2 = run_facts(run, "tdc"), run_facts(orun, "tdc_offset")
    if f1 != f2:
        fail(f"the runs differ: tdc seed {f1[0]}, mismatch {f1[1]}, {f1[2]}; tdc_offset seed {f2[0]}, mismatch {f2[1]}, {f2[2]}")
    d1 = draws(run / "tdc_draws.txt", "the tdc bench's draw list")
    d2 = draws(orun / "ofs_draws.txt", "the tdc_offset bench's draw list")
    if len(d1) < 3 * n or set(d1) != set(d2):
        fail(f"the draw lists name different devices ({len(d1)} and {len(d2)} entries)")
    worst = max(abs(d1[k] - d2[k]) for k in d1)
    if worst > 1e-9 + 1e-6 * max(abs(v) for v in d1.values()):
        fail(f"the two runs drew different mismatch on the taps (worst delvto difference {worst:.3g} V)")

    # effective positions
    E = [ti - xi for ti, xi in zip(T, X)]
    delays = [b - a for a, b in zip(E[:-1], E[1:])]
    if not all(math.isfinite(d) for d in delays):
        fail("an effective delay is not a number")
    neg = [i for i, d in enumerate(delays) if d <= 0]
    low = [i for i, d in enumerate(delays) if d < 10.0]
    tau_e, inl, inl_pk, inl_f, inl_fc = inl_figures(E)
    _, _, t_pk, t_f, _ = inl_figures(T)
    mx = sum(X) / n
    ofs_rms = math.sqrt(sum((v - mx) ** 2 for v in X) / n) / tau_e

    # corner, sample
    named = None
    for c in comments:
        m = re.match(r"#\s*corner:\s*(\S+)", c)
        if m and not m.group(1).startswith("unknown"):
            named = m.group(1).rstrip(";,")
    folder = run.resolve().name
    m = re.fullmatch(r"(.+?)_sample_(\d+)", folder)
    sample = int(m.group(2)) if m else None
    m2 = re.fullmatch(r"(.+?)_sample_(\d+)", orun.resolve().name)
    if m and m2 and m.group(2) != m2.group(2):
        fail(f"sample {m.group(2)} against sample {m2.group(2)}")
    corner = opts.get("--corner") or named or (m.group(1) if m else folder)
    if named and corner != named:
        fail(f"--corner {corner}, but tdc_taps.txt names corner {named}")
    if not re.fullmatch(r"[\w.-]+", corner):
        fail(f"corner name {corner!r} is no file name")
    if f1[1]:
        what = f"the kit's mismatch, sample {sample if sample is not None else '(number not in the folder name)'}"
        what += f", seed {f1[0]}" if f1[0] else ", seed not stated in run.sp"
    else:
        what = "no mismatch (nominal devices)"

    out = Path(opts["--out"]) if "--out" in opts else ROOT / "tests" / "cases" / "tdc" / f"{corner}.txt"
    mean = sum(delays) / len(delays)
    cmd = (f"python3 benches/tdc_table.py {rel(run)} --offsets {rel(orun)}"
           + (f" --corner {opts['--corner']}" if "--corner" in opts else ""))
    lines = [
        f"# Generated by benches/tdc_table.py ({cmd}); do not edit.",
        "# Measured TDC tap table for the logic bench's behavioural TDC, flop offsets included: each tap's",
        "# switching delay from bench tdc (benches/tdc.sp) and each sense-amplifier flop's own threshold from",
        f"# bench tdc_offset (benches/tdc_offset.sp), schematic netlist spice/tdc.spice, with {what}",
        "# in both (the same draws on every tap, checked).",
        f"# corner: {corner}" + (f" ({f1[2]})" if f1[2] else ""),
        f"# tdc bench figures (benches/tdc_post.py, as printed): n_taps = {n}, tap_ps = {fig['tap_ps']:g},"
        f" tap_rise_ps = {fig['tap_rise_ps']:g}, inl_taps = {fig['inl_taps']:g}, inl_fund_taps = {fig['inl_fund_taps']:g}",
        f"#   (switching delays alone; rising and falling edges); rising edge alone: INL peak {t_pk:.4f},"
        f" fundamental {t_f:.4f} tap.",
        f"# flop thresholds (benches/tdc_offset_post.py): rms {ofig['ofs_rms_ps']:g} ps = {ofs_rms:.4f} tap,"
        f" each to +-{ofig['ofs_bracket_ps']:g} ps.",
        f"# effective positions E_i = T_i - x_i (rising `in` edge): tap {tau_e:.4f} ps, INL peak {inl_pk:.4f} tap,"
        f" INL fundamental {inl_f:.4f} tap (one DCO period, worst of 796/900/1000 MHz; {inl_fc:.4f} over the chain).",
        f"# This table: {len(delays)} delays of {n} flops; mean {mean:.4f} ps, least {min(delays):.4f} ps,"
        f" greatest {max(delays):.4f} ps.",
        f"# {len(neg)} delays are not positive (flop i+1 switches before flop i: a bubble in the code)"
        + (f": taps {', '.join(map(str, neg))}" if neg else "") + ";",
        f"#   {len(low)} are under 10 ps (the logic bench's floor for a row)"
        + (f": taps {', '.join(map(str, low))}" if low else "") + ".",
        "# columns: tap (0 = nearest REF, q0) delay_ps (from tap i's effective position to tap i+1's)",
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
          f" {min(delays):.3f}-{max(delays):.3f} ps)")
    if neg or low:
        print(f"tdc_table: warning: {len(neg)} delays not positive, {len(low)} under 10 ps: the logic bench"
              " refuses such rows", file=sys.stderr)
    print(f"eff_delays_nonpositive = {len(neg)}")
    print(f"eff_delays_under_10ps = {len(low)}")
    print(f"eff_tap_ps = {tau_e:.4f}")
    print(f"eff_inl_taps = {inl_pk:.4f}")
    print(f"eff_inl_fund_taps = {inl_f:.4f}")
    print(f"eff_inl_fund_chain_taps = {inl_fc:.4f}")
    print(f"ofs_rms_taps = {ofs_rms:.4f}")
    print(f"sw_inl_taps = {t_pk:.4f}")
    print(f"sw_inl_fund_taps = {t_f:.4f}")


if __name__ == "__main__":
    main()
