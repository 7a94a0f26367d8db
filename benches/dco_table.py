#!/usr/bin/env python3
# Usage: python3 benches/dco_table.py RUN_FOLDER [--corner NAME] [--out FILE] [--cells TEXT]   (RUN_FOLDER: build/<out>/spec/dco/<corner> of `signoff sim signoff/olispan.toml dco --corner ... --out build/<out>`)
"""Writes the measured DCO table of one corner for the logic's self-checking
bench (behavioural DCO): tests/cases/dco/<corner>.txt.

Source: the run folder of bench `dco` (benches/dco.sp, sweep = 1). Its
run.log (ngspice's output) holds the figures the deck prints ("name = value")
and, after the line "table: index = header*16 + band; ...", the vectors fa,
fm, fb (frequency in MHz at fine 0, 128, 255, wire 0.25) printed as one table
with an index column, index = hdr*16 + band. The corner's name is the run
folder's name unless --corner gives it. --cells names cells other than the
project's (a table of a parked attempt) in a line of the header.

The table is written only whole: if the run folder lacks the log, the table,
any of the 64 codes, any figure, or holds a non-positive frequency, or if the
run was not the schematic DCO at wire 0.25, the script exits with a message
and writes nothing. Python 3, standard library only.
"""
import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
# every figure the deck prints, in its order
FIGURES = [
    "f_low_mhz", "f_high_mhz", "overlap_pct", "hstep1", "hstep2", "hstep3",
    "span_h0", "span_h1", "span_h2", "span_h3", "hdr_1000", "band_1000", "hdr_796",
    "f_visit_max_mhz", "f_visit_min_mhz", "fine_lsb_mhz", "fine_gain_ratio",
    "fine_margin_mhz", "power_mw", "cover_margin_mhz", "cover_w12_margin_mhz",
    "f_low_w12_mhz", "f_high_w12_mhz", "f_drift_100ns_mhz", "f_drift_2us_mhz",
    "drift_mhz", "drift_lsb", "f_hup_05_mhz", "f_hup_08_mhz", "f_hdn_05_mhz",
    "f_hdn_08_mhz", "hdr_settle_pct", "band_796", "f_1000_m40_mhz",
    "f_1000_125_mhz", "f_796_m40_mhz", "f_796_125_mhz", "tc_1000", "tc_796",
]
MARKER = "table: index = header*16 + band"


def fail(msg):
    sys.exit(f"dco_table: {msg}; no table written")


def args():
    argv = sys.argv[1:]
    opts, pos = {}, []
    while argv:
        a = argv.pop(0)
        if a in ("--corner", "--out", "--cells"):
            if not argv:
                fail(f"{a} needs a value")
            opts[a] = argv.pop(0)
        elif a in ("-h", "--help"):
            print(__doc__)
            sys.exit(0)
        else:
            pos.append(a)
    if len(pos) != 1:
        sys.exit("usage: python3 benches/dco_table.py RUN_FOLDER [--corner NAME] [--out FILE] [--cells TEXT]")
    run = Path(pos[0])
    corner = opts.get("--corner", run.resolve().name)
    out = Path(opts["--out"]) if "--out" in opts else ROOT / "tests" / "cases" / "dco" / f"{corner}.txt"
    return run, corner, out, opts.get("--cells")


def subckt(text, name):
    """The lines of .subckt NAME ... .ends, without comments, continuations joined, lower case."""
    lines = []
    for ln in text.split("\n"):
        ln = re.sub(r"(?:^|\s)[$;].*$", "", ln).strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    lines = [" ".join(ln.lower().split()) for ln in lines]
    start = next((k for k, ln in enumerate(lines) if ln.split()[:2] == [".subckt", name]), None)
    if start is None:
        return None
    end = next((k for k in range(start, len(lines)) if lines[k].split()[0] == ".ends"), len(lines))
    return lines[start:end + 1]


def check_run(run):
    """The deck as run: sweep 1 at wire 0.25, the schematic DCO. Returns the corner line of run.sp."""
    sp = run / "run.sp"
    if not sp.is_file():
        fail(f"{sp} missing (not a run folder of bench dco)")
    text = sp.read_text(errors="replace")
    if MARKER not in text:
        fail(f"{sp} is not the dco bench's deck")

    def last_param(name):
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([^\s}}]+)", text)
        return found[-1] if found else None

    if last_param("wire") not in ("0.25",) or last_param("sweep") != "1":
        fail(f"{sp}: the deck ran with wire = {last_param('wire')}, sweep = {last_param('sweep')} (0.25 and 1 expected)")
    cells = run / "cells.spice"
    schem = ROOT / "spice" / "dco.spice"
    if not cells.is_file() or subckt(schem.read_text(), "dco") != subckt(cells.read_text(), "dco"):
        fail(f"the dco subcircuit in {cells} is not spice/dco.spice's as it is now (an extracted "
             f"DCO, or the schematic changed since the run): rerun the bench")
    first = text.split("\n", 1)[0]
    m = re.match(r"\*\s*\S+\s+at\s+(.*)$", first)
    return m[1].strip() if m else first.lstrip("* ")


def read_log(run):
    log = run / "run.log"
    if not log.is_file():
        fail(f"{log} missing: the bench did not run")
    lines = log.read_text(errors="replace").split("\n")
    said = [ln.strip() for ln in lines if ln.startswith("dco bench:")]
    start = next((k for k, ln in enumerate(lines) if ln.startswith(MARKER)), None)
    if start is None:
        fail(f"{log} holds no table (the bench stopped early{': ' + '; '.join(said) if said else ''})")
    figures = {}
    for ln in lines[:start]:
        m = re.match(rf"^(\w+)\s+=\s+({NUMBER})\s*$", ln.strip())
        if m and m[1].lower() in FIGURES:
            figures[m[1].lower()] = float(m[2])
    missing = [f for f in FIGURES if f not in figures]
    if missing:
        fail(f"{log}: figures missing: {', '.join(missing)}")
    cols = None
    rows = {}
    digits = 99
    for ln in lines[start + 1:]:
        words = ln.split()
        if words[:1] == ["Index"]:
            if words[1:] != ["fa", "fm", "fb"]:
                fail(f"{log}: table columns {words[1:]} (fa fm fb expected)")
            cols = words[1:]
            continue
        m = re.match(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", ln)
        if not m:
            continue
        if cols is None:
            fail(f"{log}: table rows before its header line")
        k = int(m[1])
        vals = tuple(float(m[j]) for j in (2, 3, 4))
        if k in rows and rows[k] != vals:
            fail(f"{log}: index {k} appears twice with different values")
        rows[k] = vals
        mantissa = re.match(r"[-+]?(\d*)\.?(\d*)", m[2])
        digits = min(digits, len((mantissa[1] + mantissa[2]).lstrip("0")) or 99)
    missing = [k for k in range(64) if k not in rows]
    if missing:
        fail(f"{log}: codes missing from the table: "
             + ", ".join(f"hdr {k // 16} band {k % 16}" for k in missing))
    extra = sorted(k for k in rows if k >= 64)
    if extra:
        fail(f"{log}: table indices past 63: {extra[:5]}")
    for k, vals in rows.items():
        for fine, v in zip((0, 128, 255), vals):
            if not math.isfinite(v) or v <= 0:
                fail(f"{log}: hdr {k // 16} band {k % 16} fine {fine}: frequency {v} (no oscillation measured)")
    # the figures are formed from the table: check that they agree
    fa = [rows[k][0] for k in range(64)]
    fb = [rows[k][2] for k in range(64)]
    for name, mine in (("f_low_mhz", min(fb)), ("f_high_mhz", max(fa))):
        if abs(figures[name] - mine) > 1e-5 * mine:
            fail(f"{log}: {name} = {figures[name]} but the table gives {mine}")
    return figures, rows, digits


def fmt(v):
    return f"{v:.7g}"


def main():
    run, corner, out, cells = args()
    setting = check_run(run)
    figures, rows, digits = read_log(run)
    try:
        shown_run = run.resolve().relative_to(ROOT)
    except ValueError:
        shown_run = run
    try:
        shown_out = out.resolve().relative_to(ROOT)
    except ValueError:
        shown_out = out
    default = out.resolve() == (ROOT / "tests" / "cases" / "dco" / f"{corner}.txt").resolve()
    top = run.resolve().parents[2] if len(run.resolve().parents) > 2 else run
    try:
        shown_top = top.relative_to(ROOT)
    except ValueError:
        shown_top = top
    text = [
        f"# generated by benches/dco_table.py from the dco bench (benches/dco.sp, schematic, wire 0.25 C_min a node) at corner {corner}",
        f"# command: python3 benches/dco_table.py {shown_run}{'' if default else f' --out {shown_out}'}"
        f"{f' --cells {chr(39)}{cells}{chr(39)}' if cells else ''} (do not edit by hand); the run: signoff sim signoff/olispan.toml dco --corner {corner} --out {shown_top}",
        f"# corner {corner}: {setting} (signoff/olispan.limits.toml); DCO and bias cells as transistors, out loaded by 45 fF",
    ]
    if cells:
        text.append(f"# cells: {cells}")
    text += [
        "# figures as the bench prints them (wire 0.25 unless named _w12; MHz unless named otherwise; see benches/dco.sp):",
    ]
    text += [f"#   {name} = {fmt(figures[name])}" for name in FIGURES]
    text += [
        "# columns: hdr (header code 0..3, 1 = leg on = faster), band (band code 0..15, 1 = varactor on = slower),",
        "#   f_fine0_mhz f_fine128_mhz f_fine255_mhz: output frequency in MHz at fine code 0, 128, 255",
        "#   (out's rising edges 40 to 50 after the start, codes static; the deck's vectors fa, fm, fb).",
        f"# Precision: rounded to 4 decimals from the log's {digits} significant digits. The sweep runs at reltol",
        "#   1e-3 with device bypass, whose code-dependent offsets reach ~1% (benches/dco.sp, drift section).",
    ]
    for k in range(64):
        fa, fm, fb = rows[k]
        text.append(f"{k // 16} {k % 16} {fa:.4f} {fm:.4f} {fb:.4f}")
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write("\n".join(text) + "\n")
        os.replace(tmp, out)
    except BaseException:
        os.unlink(tmp)
        raise
    print(f"dco_table: wrote {shown_out} (64 codes, corner {corner})")


if __name__ == "__main__":
    main()
