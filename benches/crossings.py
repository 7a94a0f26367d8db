#!/usr/bin/env python3
# Usage: python3 benches/crossings.py [-j JOBS] [--benches a,b] [--corners a,b] [--out DIR]
"""Crossings: each block's shortest bench once at the crossing corners.

The locked corners pair ss with 125 C and ff with -40 C; the specification's
ranges also allow ss cold and ff hot, and passives against the transistors.
signoff/olispan.toml names these corners (cold_ss, hot_ff, hot_ff_lv,
ss_rlow, ff_rhigh); this script runs `signoff sim` for every bench below at
each of them, one run folder a job, and writes DIR/results.md: every figure
each run printed, judged against the rows of the configuration that name it
(their limits, not their corners), failures too. A run that fails or prints
no figure is a failure in the table, never a gap. Exits non-zero if any run
could not run; a figure outside a row's limits is recorded, not an error.
"""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/olispan.toml"
CORNERS = ["cold_ss", "hot_ff", "hot_ff_lv", "ss_rlow", "ff_rhigh"]
# bench -> extra arguments (the duty bench: two mismatch samples)
BENCHES = {"dco_ends": [], "dco_bias": [], "dco": [], "duty": ["--samples", "2"], "refbuf": [],
           "tdc": [], "retime": [], "divider": []}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")


def limits():
    """{figure: [(row, min, max)]} from the configuration and what it includes."""
    rows, todo, seen = {}, [ROOT / CONFIG], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        inc = data.get("include", [])
        todo += [ROOT / p for p in ([inc] if isinstance(inc, str) else inc)]
        for spec in data.get("spec", []):
            if not spec.get("stretch"):
                rows.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return rows


def run(job):
    bench, corner, out = job
    folder = out / f"{bench}-{corner}"
    log = out / f"{bench}-{corner}.log"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"] + BENCHES[bench]
    with open(log, "w") as f:
        done = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    figures = {}
    for name in ("run.log", "post.log"):
        for path in sorted(folder.glob(f"spec/{bench}/*/{name}")):
            sample = path.parent.name
            for line in path.read_text(errors="replace").split("\n"):
                m = VALUE.match(line)
                if m:
                    figures.setdefault((m[1].lower(), sample), float(m[2]))
    return bench, corner, done.returncode, figures


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=6)
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", default="build/crossings")
    a = ap.parse_args()
    out = ROOT / a.out
    out.mkdir(parents=True, exist_ok=True)
    benches = [b for b in a.benches.split(",") if b]
    corners = [c for c in a.corners.split(",") if c]
    for b in benches:
        if b not in BENCHES:
            sys.exit(f"crossings: no bench {b} here; benches: {', '.join(BENCHES)}")
    jobs = [(b, c, out) for b in benches for c in corners]
    with ThreadPoolExecutor(a.j) as ex:
        results = list(ex.map(run, jobs))
    rows = limits()
    lines = ["# Crossings: each block's shortest bench at the crossing corners", "",
             f"`python3 benches/crossings.py` (`make crossings`); run folders {a.out}/BENCH-CORNER; schematic figures.",
             "Limits are those of the configuration's rows that name the figure, applied here at corners they do not judge.", ""]
    failed = 0
    for bench in benches:
        mine = [r for r in results if r[0] == bench]
        names = sorted({n for r in mine for (n, _) in r[3]})
        lines += [f"## {bench}", "", "| figure | " + " | ".join(r[1] for r in mine) + " | row (limits) |",
                  "|---|" + "---|" * len(mine) + "---|"]
        lines.append("| run | " + " | ".join("ok" if r[2] == 0 else f"FAILED (exit {r[2]})" for r in mine) + " | |")
        failed += sum(r[2] != 0 for r in mine)
        for n in names:
            lim = rows.get(f"{bench}.{n}", [])
            cells = []
            for r in mine:
                vals = [v for (m, _), v in r[3].items() if m == n]
                if not vals:
                    cells.append("none")
                    continue
                bad = any(math.isnan(v) or (lo is not None and v < lo) or (hi is not None and v > hi)
                          for v in vals for (_, lo, hi) in lim)
                text = f"{min(vals):.4g}" if len(vals) == 1 else f"{min(vals):.4g}..{max(vals):.4g}"
                cells.append(f"**{text} MISS**" if bad else text)
            rowtext = "; ".join(f"{name} ({'' if lo is None else '>= ' + str(lo)}{' ' if lo is not None and hi is not None else ''}{'' if hi is None else '<= ' + str(hi)})"
                                for name, lo, hi in lim)
            lines.append(f"| {n} | " + " | ".join(cells) + f" | {rowtext} |")
        lines.append("")
    (out / "results.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print(f"crossings: {failed} runs failed (see {a.out}/*.log)")
        sys.exit(1)


if __name__ == "__main__":
    main()
