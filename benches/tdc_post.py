#!/usr/bin/env python3
"""Post script of bench `tdc` (benches/tdc.sp): reads tdc_chain.txt, tdc_1g.txt
and tdc_800m.txt from $SIGNOFF_DIR and prints the TDC's figures as
"name = number".  Exits non-zero (printing nothing more) if a file is missing
or a figure can't be formed.  Schematic figures.

Chain (run A): the time each node d_j crosses vdd/2 for the first (rising
`in`) and second (falling `in`) edge; a flop compares d_i and d_(i+1), so tap
i switches at theta_i = (t(d_i) + t(d_(i+1)))/2.  tau = least-squares slope
of theta over i; INL_i = residual / tau; DNL_i = (theta_(i+1) - theta_i)/tau - 1.
INL fundamental: the amplitude of INL's Fourier component of one 1 GHz DCO
period (T/tau taps), the component that folds into a spur (design review R9).

Decoding (runs B, C): q sampled just before each next ref edge; each 1->0
(rising `in` edge) or 0->1 (falling edge) boundary b, between taps b-1 and b,
is matched to the `in` edge it shows; b - 0.5 is fitted against the delay
from that `in` edge to ref (pin crossings): the slope's inverse is the tap
delay seen through the flops (it must equal the chain's tau), the residual is
the decoding error (quantization +-0.5 tap plus INL).
"""
import os
import sys

import numpy as np

D = os.environ.get("SIGNOFF_DIR", ".")


def fail(msg):
    print(f"tdc_post: {msg}", file=sys.stderr)
    sys.exit(1)


def load(name):
    p = os.path.join(D, name)
    if not os.path.exists(p):
        fail(f"{name} missing: the simulation failed")
    with open(p) as f:
        head = f.readline().split()
    a = np.loadtxt(p, skiprows=1)
    if a.ndim != 2 or a.shape[0] < 10:
        fail(f"{name} is empty")
    return head, a


def crossings(t, v, th, rising=None):
    """Times where v crosses th (linear interpolation); rising True/False/None."""
    s = v - th
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    out = []
    for k in i:
        up = s[k + 1] > s[k]
        if rising is not None and up != rising:
            continue
        out.append(t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k]))
    return np.array(out)


# ---------------------------------------------------------------- chain (A)
head, a = load("tdc_chain.txt")
t = a[:, 0]
iin = a[:, 1]
vin = a[:, 2]
vdd = float(np.percentile(vin, 95))   # the `in` high level (= vdd)
dcols = a[:, 3:]
nd = dcols.shape[1]          # d0..dN
N = nd - 1
tin_r = crossings(t, vin, vdd / 2, True)
tin_f = crossings(t, vin, vdd / 2, False)
if len(tin_r) < 1 or len(tin_f) < 1:
    fail("no `in` edge in run A")
t_en = 1.05e-9
tc = np.zeros((2, nd))
for j in range(nd):
    c = crossings(t, dcols[:, j], vdd / 2)
    c = c[c > t_en]
    if len(c) < 2:
        fail(f"d{j} crossed {len(c)} times in run A (2 expected)")
    tc[:, j] = c[:2]
theta = 0.5 * (tc[:, :-1] + tc[:, 1:])      # [edge, tap]
idx = np.arange(N)
taus, inls, dnls = [], [], []
for e in range(2):
    p = np.polyfit(idx, theta[e], 1)
    tau_e = p[0]
    taus.append(tau_e)
    inls.append((theta[e] - np.polyval(p, idx)) / tau_e)
    dnls.append(np.diff(theta[e]) / tau_e - 1)
tau = float(np.mean(taus))
inl = np.array(inls)
dnl = np.array(dnls)
P = 1e-9 / tau                               # taps in one 1 GHz period
fund = max(abs(2.0 / N * np.sum(inl[e] * np.exp(-2j * np.pi * idx / P))) for e in range(2))
# rising- and falling-edge offset (duty distortion through head + chain), taps
rf_off = float(np.mean(theta[1] - theta[0]) - (tin_f[0] - tin_r[0])) / tau
# `in` pin: charge drawn on the first rising edge (gate, Miller, wire)
w = (t > tin_r[0] - 0.15e-9) & (t < tin_r[0] + 0.35e-9)
c_in = -np.trapezoid(iin[w], t[w]) / vdd


# ---------------------------------------------------------- sweeps (B, C)
def sweep(name):
    head, a = load(name)
    t = a[:, 0]
    iref, vref, vin, idd = a[:, 1], a[:, 2], a[:, 3], a[:, 4]
    q = a[:, 5:]
    if q.shape[1] != N:
        fail(f"{name}: {q.shape[1]} q columns, chain has {N} taps")
    tr = crossings(t, vref, vdd / 2, True)
    ir = crossings(t, vin, vdd / 2, True)
    ifl = crossings(t, vin, vdd / 2, False)
    T = float(np.mean(np.diff(ir)))
    if len(tr) < 8:
        fail(f"{name}: {len(tr)} ref edges")
    w = (t > tr[0] - 0.15e-9) & (t < tr[0] + 0.45e-9)
    c_ref = -np.trapezoid(iref[w], t[w]) / vdd
    obs = []      # (type, b, delta0) delta0 = ref - latest in edge of that type
    tvalid, tcore, hold_err, bubbles, bubble_taps = 0.0, 0.0, 0, 0, 0
    for k in range(len(tr) - 1):
        t0, t1 = tr[k], tr[k + 1]
        w = (t > t0) & (t < t1)
        j1 = np.searchsorted(t, t1 - 30e-12)
        raw = q[j1] > vdd / 2
        # bubble correction (majority of 3, as a decoder would do): an
        # isolated tap against both neighbours is a bubble
        code = raw.copy()
        code[1:-1] = (raw[:-2].astype(int) + raw[1:-1] + raw[2:]) >= 2
        nb = int(np.sum(code != raw))
        bubbles += nb > 0
        bubble_taps = max(bubble_taps, nb)
        bnd = np.nonzero(code[1:] != code[:-1])[0] + 1
        near = set()
        for b in list(bnd) + [0, N]:        # an edge may sit at either end
            near.update((b - 2, b - 1, b, b + 1))
        # last q transition after this ref edge: all taps, and the taps
        # more than one tap away from an edge (not metastable)
        for i in range(N):
            c = crossings(t[w], q[w, i], vdd / 2)
            if len(c):
                tvalid = max(tvalid, c[-1] - t0)
                if i not in near:
                    tcore = max(tcore, c[-1] - t0)
        j12 = np.searchsorted(t, t0 + 1.2e-9)
        if np.any((q[j12] > vdd / 2) != raw):
            hold_err += 1
        for b in bnd:
            typ = 0 if code[b - 1] and not code[b] else 1
            edges = ir if typ == 0 else ifl
            prev = edges[edges < t0]
            if len(prev) == 0:
                continue
            obs.append((typ, b, t0 - prev[-1]))
    # power: chain alone before the first ref edge, whole periods of `in`
    return dict(t=t, idd=idd, tr=tr, ir=ir, T=T, obs=obs, tvalid=tvalid, tcore=tcore, c_ref=c_ref, bubble_taps=bubble_taps,
                hold=hold_err, bubbles=bubbles)


runs = [sweep("tdc_1g.txt"), sweep("tdc_800m.txt")]
# match each boundary to its `in` edge (whole periods back), then fit
rows = []
for r, run in enumerate(runs):
    T = run["T"]
    for typ in (0, 1):
        o = [(b, d0) for (ty, b, d0) in run["obs"] if ty == typ]
        if not o:
            continue
        b = np.array([x[0] for x in o], float)
        d0 = np.array([x[1] for x in o])
        # offset c: delta = c + (b - 0.5) tau + m T; circular mean over obs
        ph = 2 * np.pi * (d0 - (b - 0.5) * tau) / T
        c = np.angle(np.mean(np.exp(1j * ph))) * T / (2 * np.pi)
        m = np.round((c + (b - 0.5) * tau - d0) / T)
        delta = d0 + m * T
        for bb, dd in zip(b, delta):
            rows.append((r, typ, bb, dd))
rows = np.array(rows)
if len(rows) < 20:
    fail("too few decoded boundaries")
# common slope, one offset per (run, edge type)
groups = sorted(set((int(x[0]), int(x[1])) for x in rows))
A = np.zeros((len(rows), 1 + len(groups)))
A[:, 0] = rows[:, 3] * 1e12
for g, key in enumerate(groups):
    sel = (rows[:, 0] == key[0]) & (rows[:, 1] == key[1])
    A[sel, 1 + g] = 1
y = rows[:, 2] - 0.5
sol, *_ = np.linalg.lstsq(A, y, rcond=None)
slope = sol[0]                       # taps per ps
res = y - A @ sol
tau_code = 1.0 / slope               # ps

# power at the loop's 50 MHz ref: chain alone + energy per sample x 50 MHz
B = runs[0]
t, idd, tr, ir, T = B["t"], B["idd"], B["tr"], B["ir"], B["T"]
win0 = ir[(ir > 4.9e-9) & (ir < tr[0] - 0.1e-9)]
if len(win0) < 2:
    fail("no whole `in` period before the first ref edge")
s0, s1 = win0[0], win0[-1]
sel = (t >= s0) & (t <= s1)
p_chain = -np.trapezoid(idd[sel], t[sel]) / (s1 - s0) * vdd
n_s = len(tr) - 2
u0, u1 = tr[0] - 0.2e-9, tr[n_s] - 0.2e-9
sel = (t >= u0) & (t <= u1)
p_sweep = -np.trapezoid(idd[sel], t[sel]) / (u1 - u0) * vdd
e_sample = (p_sweep - p_chain) * (u1 - u0) / n_s
p50 = p_chain + e_sample * 50e6

if not (5e-12 < tau < 100e-12):
    fail(f"tau {tau} out of range")
print(f"n_taps = {N}")
print(f"tap_ps = {tau * 1e12:.3f}")
print(f"tap_rise_ps = {taus[0] * 1e12:.3f}")
print(f"tap_fall_ps = {taus[1] * 1e12:.3f}")
print(f"span_ns = {N * tau * 1e9:.4f}")
print(f"inl_taps = {np.max(np.abs(inl)):.4f}")
print(f"inl_fund_taps = {fund:.4f}")
print(f"dnl_taps = {np.max(np.abs(dnl)):.4f}")
print(f"rise_fall_offset_taps = {rf_off:.3f}")
print(f"decode_tap_ps = {tau_code:.3f}")
print(f"decode_ratio = {tau_code / (tau * 1e12):.4f}")
print(f"decode_err_taps = {np.max(np.abs(res)):.3f}")
print(f"decode_rms_taps = {np.sqrt(np.mean(res ** 2)):.3f}")
print(f"decode_points = {len(rows)}")
print(f"bubble_samples = {sum(r['bubbles'] for r in runs)}")
print(f"bubble_fixed_taps_max = {max(r['bubble_taps'] for r in runs)}")
print(f"samples = {sum(len(r['tr']) - 1 for r in runs)}")
print(f"hold_errors = {sum(r['hold'] for r in runs)}")
print(f"t_valid_ns = {max(r['tvalid'] for r in runs) * 1e9:.4f}")
print(f"t_valid_core_ns = {max(r['tcore'] for r in runs) * 1e9:.4f}")
print(f"cin_ff = {c_in * 1e15:.3f}")
print(f"cref_ff = {runs[0]['c_ref'] * 1e15:.3f}")
print(f"power_chain_mw = {p_chain * 1e3:.4f}")
print(f"energy_sample_pj = {e_sample * 1e12:.4f}")
print(f"power_mw = {p50 * 1e3:.4f}")
