#!/usr/bin/env python3
"""Post script of the retime bench (benches/retime.sp).

Reads the "pt:" (1 ps sweep) and "bs:" (bisection) lines that the deck wrote
to $SIGNOFF_DIR/run.log, fits the first stage's clock-to-q on the side where
REF was sampled high,

    cq(d) = a - tau * ln(dm - d),

and prints (schematic figures):
  tau_ps            resolution time constant
  t0_ps             aperture constant T0 = 2 exp((a - cq0)/tau): the window
                    (both sides) whose samples are still unresolved at cq0
  clk_to_q_ps       cq0, the first stage's clock-to-q with 50 ps of setup
  t_r_ps            resolution time the stages give: (N-1)(T + dm - cq0),
                    T = 1 ns (1000 MHz, the top of the range), dm the aperture
                    (offset from the clk pin, usually negative), N the stage
                    count read from spice/retime.spice
  mtbf_log10_years  log10 of exp(t_r/tau) / (T0 f_clk f_data) in years, with
                    f_clk = 1 GHz and f_data = 100 MHz (both REF edges)
Exits non-zero when the lines are missing or the fit is poor.
"""
import math
import os
import re
import sys

T_CLK_PS = 1000.0
F_CLK = 1.0e9
F_DATA = 100.0e6
YEAR_S = 3.15576e7


def fail(msg):
    print("error: retime_fit: " + msg)
    sys.exit(1)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = open(os.path.join(d, "run.log")).read()
    except OSError as e:
        fail("no run.log: %s" % e)
    pts, bss = [], []
    for line in text.splitlines():
        m = re.match(r"^pt:\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if m:
            pts.append((float(m.group(1)), float(m.group(3))))
        m = re.match(r"^bs:\s+(\S+)\s+(\S+)", line)
        if m:
            bss.append((float(m.group(1)), float(m.group(2))))
    if len(pts) < 101:
        fail("only %d sweep points (101 expected)" % len(pts))
    if len(bss) < 15:
        fail("only %d bisection points" % len(bss))
    m = re.search(r"^aperture_ps = (\S+)", text, re.M)
    if not m:
        fail("no aperture_ps line")
    dm = float(m.group(1))
    # sampled-high points as (distance to the aperture in ps, cq in ps)
    hi = [(dm - x, c) for x, c in pts if c < 9000 and x < dm]
    hi += [(x, c) for x, c in bss if c < 9000 and x > 0]
    if len(hi) < 10:
        fail("too few sampled-high points")
    cq0 = max(hi, key=lambda p: p[0])[1]          # REF 50 ps early
    # the exponential regime: from 10 ps above cq0 up to a quarter of the
    # way short of the level where cq saturates (the slave closes when clk
    # falls and the tail bends there); distances above 1e-7 ps
    csat = max(c for x, c in hi)
    ctop = csat - 0.25 * (csat - cq0)
    fit = [(math.log(x), c) for x, c in hi
           if x >= 1e-7 and cq0 + 10 <= c <= ctop]
    if len(fit) < 6:
        fail("too few points in the metastable regime (%d)" % len(fit))
    n = len(fit)
    sx = sum(p[0] for p in fit); sy = sum(p[1] for p in fit)
    sxx = sum(p[0] ** 2 for p in fit); sxy = sum(p[0] * p[1] for p in fit)
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    a = (sy - slope * sx) / n
    tau = -slope
    ss_res = sum((c - (a + slope * x)) ** 2 for x, c in fit)
    mean = sy / n
    ss_tot = sum((c - mean) ** 2 for x, c in fit)
    r2 = 1 - ss_res / ss_tot if ss_tot > 0 else 0
    if tau <= 0 or r2 < 0.98:
        fail("poor fit: tau %.3g ps, r2 %.4f on %d points" % (tau, r2, n))
    nst = len(re.findall(r"^\* --- stage \d+: master", open("spice/retime.spice").read(), re.M))
    if nst < 1:
        fail("no stages found in spice/retime.spice")
    t0 = 2.0 * math.exp((a - cq0) / tau)            # ps
    t_r = (nst - 1) * (T_CLK_PS + dm - cq0)
    log10_mtbf_s = (t_r / tau) / math.log(10) - math.log10(t0 * 1e-12 * F_CLK * F_DATA)
    print("note: fit on %d points, aperture %.4f ps, a %.2f ps, r2 %.5f, cq saturates at %.1f ps, %d stages" % (n, dm, a, r2, csat, nst))
    print("tau_ps = %.3f" % tau)
    print("t0_ps = %.4g" % t0)
    print("clk_to_q_ps = %.2f" % cq0)
    print("t_r_ps = %.1f" % t_r)
    print("stages = %d" % nst)
    print("mtbf_log10_years = %.2f" % (log10_mtbf_s - math.log10(YEAR_S)))


if __name__ == "__main__":
    main()
