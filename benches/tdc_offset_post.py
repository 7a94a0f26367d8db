#!/usr/bin/env python3
"""Post script of bench `tdc_offset` (benches/tdc_offset.sp): reads
ofs_cal.txt, ofs_u.txt, ofs_sweep.txt and ofs_draws.txt from $SIGNOFF_DIR,
prints the flops' threshold figures as "name = number" and writes
tdc_offsets.txt there (one line a tap; read by benches/tdc_table.py). Exits
non-zero, printing nothing more, if a file is missing or a threshold can't
be formed. Schematic figures; under `--samples` each run is one fixed-seed
mismatch sample.

Tap i's flop sees the DCO edge at theta_i (zero crossing of a_i - y_i, its
+ and - inputs) and its clock at s_i (rising vdd/2 crossing of its spine
node). The cal run, with every data source at 1 ns, gives x_i(1 ns) =
theta_i - s_i; a source delay u moves theta_i by u - 1 ns and nothing else
(the flop's state at the operating point is the same in every run). The
search leaves u*_i (ofs_u.txt); the sweep then puts every source at
u*_i + (k - (nsw - 1)/2) dsw, k = 0..nsw-1, and writes each flop's final q
(ofs_sweep.txt). Every q must be below 0.2 or above 0.8 vdd, and every flop
must see the edge (q high) at k = 0 and miss it at k = nsw-1: a bracket of
+-(nsw - 1)/2 dsw; else the run fails. Near the threshold a flop may
resolve either way in a window a fraction of a ps wide (its decisions
along the sweep are then not one step), so the threshold is taken from the
count n_i of points where it saw the edge: u_i = u*_i - (nsw - 1)/2 dsw +
(n_i - 1/2) dsw, the step's middle when the decisions are one step, and
x*_i = x_i(1 ns) + u_i - 1 ns.

Printed: ofs_taps (N), ofs_mean_ps (the mean threshold, theta - s), the
spread of x*_i: ofs_rms_ps (standard deviation), ofs_min_ps and ofs_max_ps
(against the mean), ofs_bracket_ps (half the widest transition: from the
last point before a flop first missed the edge to the first point after it
last saw it; dsw/2 when every flop's decisions are one step),
ofs_nonmono_taps (flops whose decisions are not one step), ofs_search_lo_ps
and ofs_search_hi_ps (the least and greatest x*_i against the ends of the
search's reach, x_mid -+ 2 h0 at tap 44; both must be positive),
ofs_odd_mean_ps and ofs_even_mean_ps (the mean threshold of the odd and of
the even taps). The deck stops each tap's data once the cell's chain would
have drained (ofs_drain.txt), so the decisions are read on still inputs.
The tdc table script converts to taps with the tdc bench's tap of the same
sample. Python 3 with numpy.
"""
import os
import re
import sys

import numpy as np

D = os.environ.get("SIGNOFF_DIR", ".")


def fail(msg):
    print(f"tdc_offset_post: {msg}", file=sys.stderr)
    sys.exit(1)


def load(name):
    p = os.path.join(D, name)
    if not os.path.exists(p):
        fail(f"{name} missing: the simulation failed")
    with open(p) as f:
        head = f.readline().split()
    a = np.loadtxt(p, skiprows=1)
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != len(head):
        fail(f"{name}: unreadable ({a.shape}, {len(head)} names)")
    return {h.lower(): a[:, k] for k, h in enumerate(head)}


def params():
    """The deck's parameters as run (the last .param of a name wins)."""
    p = os.path.join(D, "run.sp")
    if not os.path.exists(p):
        fail("run.sp missing")
    got = {}
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    for m in re.finditer(r"(?im)^\.param\s+(.*)$", open(p).read()):
        for name, val in re.findall(r"(\w+)\s*=\s*([-+\d.eE]+[fpnum]?)(?=\s|$)", m.group(1)):
            v = re.fullmatch(r"([-+\d.eE]+?)([fpnum]?)", val)
            try:
                got[name.lower()] = float(v.group(1)) * scale[v.group(2)]
            except (ValueError, AttributeError):
                pass
    for k in ("vdd", "x_mid", "h0", "nsw", "dsw"):
        if k not in got:
            fail(f"parameter {k} not found in run.sp")
    return got


def cross(t, v, level, after, rising):
    """First crossing of level by v after time `after`, rising or falling; None if none."""
    s = v - level
    k0 = np.searchsorted(t, after)
    s = s[k0:]
    tt = t[k0:]
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(idx):
        return None
    j = idx[0]
    return tt[j] - s[j] * (tt[j + 1] - tt[j]) / (s[j + 1] - s[j])


def spine(j, n):
    drv = {n // 8 + b * n // 4: f"ck{b}" for b in range(4)}
    return drv.get(j, f"c{j}")


def xcal(cal, n, p):
    """theta_i - s_i of every tap in the cal run (s), all sources at 1 ns."""
    t = cal["time"]
    out = []
    for i in range(n):
        a, y, c = (cal.get(f"v(xdut.{x})") for x in (f"a{i}", f"y{i}", spine(i + 1, n)))
        if a is None or y is None or c is None:
            fail(f"tap {i}: a, y or its clock node missing from ofs_cal.txt")
        th = cross(t, a - y, 0.0, 0.5e-9, rising=bool(i % 2))
        s = cross(t, c, p["vdd"] / 2, 0.5e-9, rising=True)
        if th is None or s is None:
            fail(f"tap {i}: no data edge or clock edge in the cal run")
        out.append(th - s)
    return np.array(out)


def sweep(n, p):
    """Each flop's decisions along the sweep: array (nsw, n) of True (seen)."""
    path = os.path.join(D, "ofs_sweep.txt")
    if not os.path.exists(path):
        fail("ofs_sweep.txt missing: the sweep did not finish")
    k_n = int(round(p["nsw"]))
    q = np.full((k_n, n), np.nan)
    for line in open(path):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        try:
            k, i, v = int(float(w[0])), int(w[1]), float(w[2])
        except (ValueError, IndexError):
            fail(f"ofs_sweep.txt: not `k tap q`: {line.strip()!r}")
        if 0 <= k < k_n and 0 <= i < n:
            q[k, i] = v / p["vdd"]
    if np.isnan(q).any():
        fail(f"ofs_sweep.txt lacks {int(np.isnan(q).sum())} of its {k_n * n} decisions")
    mid = np.argwhere((q > 0.2) & (q < 0.8))
    if len(mid):
        k, i = mid[0]
        fail(f"sweep point {k}: tap {i}'s q at {q[k, i] * p['vdd']:.2f} V: undecided")
    return q > 0.5


def main():
    p = params()
    cal = load("ofs_cal.txt")
    n = sum(1 for k in cal if re.fullmatch(r"v\(xdut\.a\d+\)", k))
    if n < 8:
        fail(f"ofs_cal.txt holds {n} taps")
    x1 = xcal(cal, n, p)
    path = os.path.join(D, "ofs_u.txt")
    if not os.path.exists(path):
        fail("ofs_u.txt missing: the search did not finish")
    u = {}
    for line in open(path):
        w = line.split()
        if len(w) == 2 and not w[0].startswith("#"):
            try:
                u[int(w[0])] = float(w[1])
            except ValueError:
                fail(f"ofs_u.txt: not a number: {line.strip()!r}")
    if sorted(u) != list(range(n)):
        fail(f"ofs_u.txt holds {len(u)} taps, not 0..{n - 1}")
    u = np.array([u[i] for i in range(n)])
    seen = sweep(n, p)
    k_n, dsw = seen.shape[0], p["dsw"]
    bad = [i for i in range(n) if not seen[0, i] or seen[-1, i]]
    if bad:
        fail(f"taps {bad[:10]}: not seen at the sweep's first point or seen at its last"
             f" (+-{(k_n - 1) / 2 * dsw * 1e12:g} ps about the search's result)")
    cnt = seen.sum(axis=0)
    first_miss = np.argmax(~seen, axis=0)
    last_seen = k_n - 1 - np.argmax(seen[::-1], axis=0)
    span = (last_seen - first_miss + 2) * dsw          # dsw for one step
    nonmono = int(np.sum(last_seen >= first_miss))
    thr = x1 + (u - 1e-9) + (-(k_n - 1) / 2 + cnt - 0.5) * dsw
    mean = thr.mean()
    reach_lo = p["x_mid"] - 2 * p["h0"] + (x1 - x1[44 if n > 44 else 0])
    reach_hi = p["x_mid"] + 2 * p["h0"] + (x1 - x1[44 if n > 44 else 0])

    print(f"ofs_taps = {n}")
    print(f"ofs_mean_ps = {mean * 1e12:.4f}")
    print(f"ofs_rms_ps = {thr.std() * 1e12:.4f}")
    print(f"ofs_min_ps = {(thr.min() - mean) * 1e12:.4f}")
    print(f"ofs_max_ps = {(thr.max() - mean) * 1e12:.4f}")
    print(f"ofs_bracket_ps = {np.max(span) / 2 * 1e12:.4f}")
    print(f"ofs_nonmono_taps = {nonmono}")
    print(f"ofs_search_lo_ps = {np.min(thr - reach_lo) * 1e12:.4f}")
    print(f"ofs_search_hi_ps = {np.min(reach_hi - thr) * 1e12:.4f}")
    # odd taps see d(i) rise at a rising DCO edge, even taps see it fall
    print(f"ofs_odd_mean_ps = {thr[1::2].mean() * 1e12:.4f}")
    print(f"ofs_even_mean_ps = {thr[0::2].mean() * 1e12:.4f}")

    sp = open(os.path.join(D, "run.sp")).read()
    seed = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", sp)
    mm = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", sp)
    at = re.search(r"(?m)^\*\s*run at\s+(.+)$", sp)
    with open(os.path.join(D, "tdc_offsets.txt"), "w") as f:
        f.write("# flop thresholds of bench tdc_offset (benches/tdc_offset.sp), schematic\n")
        f.write(f"# run at {at.group(1).strip() if at else '(corner not stated)'}; mismatch "
                f"{'on' if mm and mm.group(1) != '0' else 'off'}; seed {seed.group(1) if seed else '?'}\n")
        f.write(f"# each threshold to +-{np.max(span) / 2 * 1e12:g} ps ({nonmono} flops not one step along the sweep);"
                f" mean {mean * 1e12:.4f} ps; rms {thr.std() * 1e12:.4f} ps\n")
        f.write("# columns: tap x_ps (threshold: theta - s at which the flop decides)\n")
        for i in range(n):
            f.write(f"{i} {thr[i] * 1e12:.4f}\n")


if __name__ == "__main__":
    main()
