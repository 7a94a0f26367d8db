#!/usr/bin/env python3
# Usage: python3 tb/gen_tdc_inl.py [--out FILE]
"""Writes tests/cases/logic/tdc_inl.txt: the logic bench's stand-in TDC tap
table (tb/tb_olispan.sv reads it when no measured table
tests/cases/tdc/<corner>.txt exists).

The stand-in was written by the logic bench's author; it is no measurement.
128 taps with a mean delay of exactly 26 ps: a smooth INL of 0.5 tap (a bow
over the chain plus a slower tilt term) and, per tap, an independent
uniform +-10% delay error, from a fixed seed; every tap lies within
20-35 ps. The figures of the result (mean, extremes, INL against the
end-point line, peak to peak) are written into the file's comments.
Python 3, standard library only; the same seed gives the same file.
"""
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEED = 20240517
N = 128
MEAN_PS = 26.0
SMOOTH_INL_TAP = 0.5     # peak of the smooth part, taps
RAND_PCT = 10.0          # per-tap uniform error, +- percent


def main():
    out = ROOT / "tests" / "cases" / "logic" / "tdc_inl.txt"
    argv = sys.argv[1:]
    if argv[:1] == ["--out"] and len(argv) == 2:
        out = Path(argv[1])
    elif argv:
        sys.exit("usage: python3 tb/gen_tdc_inl.py [--out FILE]")
    rng = random.Random(SEED)
    # smooth part: INL_s(i) = A*sin(pi*i/N) + B*sin(2*pi*i/N) (taps), its
    # derivative the relative delay error of tap i
    a, b = SMOOTH_INL_TAP * 0.8, SMOOTH_INL_TAP * 0.3
    d = []
    for i in range(N):
        u = (i + 0.5) / N
        s = a * math.pi / N * math.cos(math.pi * u) + b * 2 * math.pi / N * math.cos(2 * math.pi * u)
        r = rng.uniform(-RAND_PCT / 100.0, RAND_PCT / 100.0)
        d.append(MEAN_PS * (1.0 + s + r))
    scale = MEAN_PS * N / sum(d)
    d = [x * scale for x in d]
    if min(d) < 20.0 or max(d) > 35.0:
        sys.exit(f"gen_tdc_inl: a tap outside 20-35 ps ({min(d):.2f}-{max(d):.2f}); no table written")
    # INL against the end-point line of the tap boundaries, in taps
    cum = [0.0]
    for x in d:
        cum.append(cum[-1] + x)
    lsb = cum[-1] / N
    inl = [cum[i] / lsb - i for i in range(N + 1)]
    lines = [
        "# Stand-in TDC tap table for the logic bench (tb/tb_olispan.sv), written by the",
        "# logic bench's author with tb/gen_tdc_inl.py (fixed seed %d); not a measurement." % SEED,
        "# The bench uses it when tests/cases/tdc/<corner>.txt (a measured table) is absent.",
        "# 128 taps, mean %.3f ps; smooth INL of %.1f tap (bow + tilt) plus +-%.0f%% uniform per tap." % (
            sum(d) / N, SMOOTH_INL_TAP, RAND_PCT),
        "# figures: min %.3f ps, max %.3f ps, INL against the end-point line %.3f..%.3f tap"
        " (peak to peak %.3f)" % (min(d), max(d), min(inl), max(inl), max(inl) - min(inl)),
        "# columns: tap (0 = nearest REF) delay_ps (from tap i's sample to tap i+1's)",
    ]
    lines += ["%d %.4f" % (i, x) for i, x in enumerate(d)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("gen_tdc_inl: wrote %s" % out)


if __name__ == "__main__":
    main()
