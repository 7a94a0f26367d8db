#!/usr/bin/env python3
"""Post script of bench `divider` (benches/divider.sp); schematic figures.

Reads the hi (1.35 GHz, late write), he (1.35 GHz, early write) and lo
(600 MHz, early write) waveforms
that the deck wrote with wrdata into $SIGNOFF_DIR, finds rising crossings of
in and out at vdd/2, counts input rising edges between successive out rising
edges and compares each count with the modulus on the mod pins at the out
edge that starts it (a word written after out edge k sets the count from out
edge k+1 to k+2; see spice/divider.spice).  The first 3 counts are start-up
and are not judged.  Prints figures as "name = number"; prints nothing and
exits 1 when a file is missing or holds too few cycles.
"""
import os
import sys

SKIP = 3          # start-up counts not judged
MIN_CYCLES = 25   # a run must judge at least this many counts


def load(path):
    cols = None
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                continue
            if cols is None:
                cols = [[] for _ in vals]
            for c, v in zip(cols, vals):
                c.append(v)
    if cols is None:
        raise ValueError("empty " + path)
    # wrdata: t, v1, t, v2, ...
    t = cols[0]
    sig = [cols[i] for i in range(1, len(cols), 2)]
    return t, sig


def rises(t, v, th):
    out = []
    for i in range(len(v) - 1):
        if v[i] < th <= v[i + 1]:
            out.append(t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return out


def falls(t, v, th):
    out = []
    for i in range(len(v) - 1):
        if v[i] >= th > v[i + 1]:
            out.append(t[i] + (v[i] - th) / (v[i] - v[i + 1]) * (t[i + 1] - t[i]))
    return out


def value_at(t, v, x):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    return v[lo]


def judge(path):
    t, sig = load(path)
    vin, vout, mods = sig[0], sig[1], sig[2:7]
    vdd = max(vin)
    th = vdd / 2
    tin = rises(t, vin, th)
    tout = rises(t, vout, th)
    tfall = falls(t, vout, th)
    period = (tin[-1] - tin[0]) / (len(tin) - 1)
    errors = 0
    judged = 0
    worst = []
    highs = []
    lows = []
    for k in range(SKIP, len(tout) - 1):
        a, b = tout[k], tout[k + 1]
        count = sum(1 for x in tin if a < x <= b)
        ts = a - 0.05 * period    # word present just before out edge k
        word = 0
        for i, m in enumerate(mods):
            if value_at(t, m, ts) > th:
                word |= 1 << i
        judged += 1
        if count != word:
            errors += 1
            worst.append((a, word, count))
        fl = [x for x in tfall if a < x < b]
        if fl:
            highs.append((fl[0] - a) / period)
            lows.append((b - fl[0]) / period)
    # when the word reached the mod pins after each out rising edge
    lat = []
    for m in mods:
        edges = sorted(rises(t, m, th) + falls(t, m, th))
        for k in range(SKIP, len(tout) - 1):
            nxt = [e for e in edges if tout[k] < e < tout[k + 1]]
            if nxt:
                lat.append(nxt[-1] - tout[k])
    return dict(errors=errors, judged=judged, period=period, worst=worst,
                lat_max=max(lat) if lat else None,
                high=min(highs) if highs else None,
                low=min(lows) if lows else None)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    res = {}
    for name in ("hi", "he", "lo"):
        path = os.path.join(d, "divider_%s.txt" % name)
        if not os.path.exists(path):
            sys.stderr.write("missing %s\n" % path)
            return 1
        r = judge(path)
        if r["judged"] < MIN_CYCLES or r["high"] is None or r["lat_max"] is None:
            sys.stderr.write("%s: only %d counts judged\n" % (name, r["judged"]))
            return 1
        for a, w, c in r["worst"][:5]:
            sys.stderr.write("%s: count at %.3f ns was %d, word %d\n" % (name, a * 1e9, c, w))
        res[name] = r
    print("count_errors = %d" % sum(r["errors"] for r in res.values()))
    print("counts_judged = %d" % sum(r["judged"] for r in res.values()))
    print("f_in_mhz = %.1f" % (1e-6 / res["hi"]["period"]))
    print("f_low_mhz = %.1f" % (1e-6 / res["lo"]["period"]))
    print("write_late_ns = %.3f" % (res["hi"]["lat_max"] * 1e9))
    print("write_early_ns = %.3f" % (max(res["he"]["lat_max"], res["lo"]["lat_max"]) * 1e9))
    print("out_high_min_periods = %.3f" % min(r["high"] for r in res.values()))
    print("out_low_min_periods = %.3f" % min(r["low"] for r in res.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
