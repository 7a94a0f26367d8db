#!/usr/bin/env python3
"""Post script of bench `divider` (benches/divider.sp); schematic figures.

Reads the hi (1.2 f_hi, late write), he (1.2 f_hi, early write), mi (their
geometric middle, late write), lo (0.8 f_lo, early write) and ho (0.8 f_lo
at 125 C, early write) waveforms and the target frequencies
(divider_targets.txt: hi, mid, lo, hot) that the deck wrote into
$SIGNOFF_DIR, finds rising crossings of
in and out at vdd/2, counts input rising edges between successive out rising
edges and compares each count with the modulus on the mod pins at the out
edge that starts it (a word written after out edge k sets the count from out
edge k+1 to k+2; see spice/divider.spice).  The first 3 counts are start-up
and are not judged.  Every word 8..31 must be judged in every run, and each
run's input frequency must be its target within 0.5%.  Prints figures as
"name = number"; prints nothing and exits 1 when a file is missing, a run
holds too few counts or misses a word, or a frequency is off its target.
"""
import os
import sys

SKIP = 3          # start-up counts not judged
MIN_CYCLES = 30   # a run must judge at least this many counts (the 30 words)
WORDS = set(range(8, 32))   # every word must be judged in every run
RUNS = (("hi", 0), ("he", 0), ("mi", 1), ("lo", 2), ("ho", 3))  # run, target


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
    words = set()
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
        words.add(word)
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
    return dict(errors=errors, judged=judged, words=words, period=period, worst=worst,
                lat_max=max(lat) if lat else None,
                high=min(highs) if highs else None,
                low=min(lows) if lows else None)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    tpath = os.path.join(d, "divider_targets.txt")
    if not os.path.exists(tpath):
        sys.stderr.write("missing %s\n" % tpath)
        return 1
    with open(tpath) as f:
        targets = [float(x) for x in f.read().split()]
    if len(targets) != 4 or min(targets) <= 0:
        sys.stderr.write("bad targets %r\n" % targets)
        return 1
    res = {}
    for name, it in RUNS:
        path = os.path.join(d, "divider_%s.txt" % name)
        if not os.path.exists(path):
            sys.stderr.write("missing %s\n" % path)
            return 1
        r = judge(path)
        if r["judged"] < MIN_CYCLES or r["high"] is None or r["lat_max"] is None:
            sys.stderr.write("%s: only %d counts judged\n" % (name, r["judged"]))
            return 1
        missing = sorted(WORDS - r["words"])
        if missing:
            sys.stderr.write("%s: words never judged: %s\n" % (name, missing))
            return 1
        f = 1.0 / r["period"]
        if abs(f / targets[it] - 1) > 0.005:
            sys.stderr.write("%s: input at %.1f MHz, target %.1f MHz\n"
                             % (name, f * 1e-6, targets[it] * 1e-6))
            return 1
        for a, w, c in r["worst"][:5]:
            sys.stderr.write("%s: count at %.3f ns was %d, word %d\n" % (name, a * 1e9, c, w))
        sys.stderr.write("%s: %.1f MHz, %d counts judged, %d errors\n"
                         % (name, f * 1e-6, r["judged"], r["errors"]))
        res[name] = r
    print("count_errors = %d" % sum(r["errors"] for r in res.values()))
    print("counts_judged = %d" % sum(r["judged"] for r in res.values()))
    print("fin_hi_mhz = %.1f" % (1e-6 / res["hi"]["period"]))
    print("fin_mid_mhz = %.1f" % (1e-6 / res["mi"]["period"]))
    print("fin_lo_mhz = %.1f" % (1e-6 / res["lo"]["period"]))
    print("fin_hot_mhz = %.1f" % (1e-6 / res["ho"]["period"]))
    print("write_late_ns = %.3f" % (max(res["hi"]["lat_max"], res["mi"]["lat_max"]) * 1e9))
    print("write_early_ns = %.3f" % (max(res[n]["lat_max"] for n in ("he", "lo", "ho")) * 1e9))
    print("out_high_min_periods = %.3f" % min(r["high"] for r in res.values()))
    print("out_low_min_periods = %.3f" % min(r["low"] for r in res.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
