#!/usr/bin/env python3
"""Post script of bench `tdc` (benches/tdc.sp): reads tdc_chain.txt, tdc_1g.txt
and tdc_800m.txt from $SIGNOFF_DIR and prints the TDC's figures as
"name = number". Exits non-zero (printing nothing more) if a file is missing
or a figure can't be formed. Schematic figures; under `--samples` each run is
one fixed-seed mismatch sample. After the figures, it writes tdc_taps.txt in
$SIGNOFF_DIR (the rising `in` edge's taps of run A: tap, delay_ps,
t_from_start_ps, inl_taps; read by benches/tdc_table.py); that file changes
no figure and no exit status.

Chain and clock (run A). Tap i's flop compares d_i with d_(i+1): the edge
reaches it at theta_i, the zero crossing of d_i - d_(i+1); its clock arrives
at s_i, the rising crossing of vdd/2 on its spine node c_(i+1). Its switching
delay T_i = (theta_i - t_in) - (s_i - t_ref) (t_in, t_ref: the pins' edges)
is the ref-to-in delay at which the code boundary sits at tap i. For each
edge (rising, falling `in`): tau = least-squares slope of T_i over i (the tap
the code sees, clock spine included); INL_i = residual / tau; DNL_i =
(T_(i+1) - T_i)/tau - 1. The chain's own tap (slope of theta) and the clock
skew along the spine are printed beside it.
INL fundamental (design review F8, plan: <= 0.03 tap): the loop's error
eps counts taps from REF back to the last DCO edge, so at DCO period T it
reads taps 0..P, P = T/tau. Over those taps, INL is fitted by a constant, a
slope (gain: absorbed by g and the LMS) and a sinusoid of period P; the
sinusoid's amplitude is the fundamental. Printed: the worst over rising and
falling edges and T = 1/796, 1/900, 1/1000 MHz (inl_fund_taps), and the same
fit over the whole chain (inl_fund_chain_taps).
Not in T_i: each StrongARM's own input offset and aperture mismatch (the
flop is timed by its clock node's crossing); note tdc-inl-spine gives their
size from the kit's mismatch.

Gate (run A): gate_stop_ns = ref rising (pin) to g falling (the NAND3's
stop input). Run B: the loop cycle (ref high 10 ns) checks that d(N) is quiet
once the chain has drained (stopped_dn_edges), and every sample of runs B
and C gives the restart: the first edge that na passes after g rises, plus
na's delay to d(N) (from run A), is when the whole chain carries the DCO
again; chain_fill_ns is that time after ref falls (worst sample) and
fill_margin_ns its margin to the next ref rising edge (worst sample).

Decoding (runs B, C): q sampled just before each next ref edge; each 1->0
(rising `in` edge) or 0->1 (falling edge) boundary b, between taps b-1 and b,
is matched to the `in` edge it shows; b - 0.5 is fitted against the delay
from that `in` edge to ref (pin crossings): the slope's inverse is the tap
delay seen through the flops (it must equal tau from run A), the residual is
the decoding error (quantization +-0.5 tap plus INL).
"""
import os
import re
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
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] != len(head):
        fail(f"{name} is empty or malformed")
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


def first(c, after, what):
    c = c[c > after]
    if len(c) == 0:
        fail(f"no {what} after {after * 1e9:.3f} ns")
    return c[0]


# ---------------------------------------------------------------- run A
head, a = load("tdc_chain.txt")
col = {h: k for k, h in enumerate(head)}
t = a[:, 0]
dcol = [col[f"v(xdut.d{j})"] for j in range(10000) if f"v(xdut.d{j})" in col]
N = len(dcol) - 2                     # d0..d(N+1)
scol = [k for k, h in enumerate(head) if re.fullmatch(r"v\(xdut\.c(k?)\d+\)", h)]
if N < 8 or len(scol) != N + 1:
    fail(f"run A: {len(dcol)} chain and {len(scol)} spine columns")
iin = a[:, col["vain#branch"]]
vin = a[:, col["v(in)"]]
vref = a[:, col["v(ref)"]]
vg = a[:, col["v(xdut.g)"]]
vdd = float(np.percentile(vin, 95))
t_en = 4.05e-9                        # `in` starts at 4.2 ns, after the chain has drained
tin_r = first(crossings(t, vin, vdd / 2, True), t_en, "`in` rising edge")
tin_f = first(crossings(t, vin, vdd / 2, False), t_en, "`in` falling edge")
t_ref = first(crossings(t, vref, vdd / 2, True), t_en, "ref rising edge")
theta = np.zeros((2, N))
for i in range(N):
    c = crossings(t, a[:, dcol[i]] - a[:, dcol[i + 1]], 0.0)
    if np.any((c > t_en) & (c < tin_r)):
        fail(f"tap {i}: its inputs cross before the `in` edge (the chain had not drained)")
    c = c[c > t_en]
    if len(c) < 2:
        fail(f"tap {i}: {len(c)} input crossings in run A (2 expected)")
    if c[1] > t_ref:
        fail(f"tap {i}: the falling edge reaches it {(c[1] - t_ref) * 1e9:.3f} ns after ref (run A's ref is too early)")
    theta[:, i] = c[:2]
s = np.array([first(crossings(t, a[:, scol[i + 1]], vdd / 2, True), t_ref - 0.2e-9, f"clock at tap {i}")
              for i in range(N)])
T = np.vstack([theta[0] - tin_r, theta[1] - tin_f]) - (s - t_ref)
idx = np.arange(N)
taus, taus_chain, inls, dnls = [], [], [], []
for e in range(2):
    p = np.polyfit(idx, T[e], 1)
    taus.append(p[0])
    taus_chain.append(np.polyfit(idx, theta[e], 1)[0])
    inls.append((T[e] - np.polyval(p, idx)) / p[0])
    dnls.append(np.diff(T[e]) / p[0] - 1)
tau = float(np.mean(taus))
inl, dnl = np.array(inls), np.array(dnls)
# per-tap table of the rising `in` edge, written to tdc_taps.txt at the end
tap_rows = (T[0].copy(), inl[0].copy(), float(taus[0]))


def fund(y, P):
    """Amplitude of the period-P sinusoid in y, fitted with a constant and a slope."""
    i = np.arange(len(y))
    A = np.column_stack([np.ones_like(i, float), i, np.cos(2 * np.pi * i / P), np.sin(2 * np.pi * i / P)])
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return float(np.hypot(c[2], c[3]))


f_list = (796e6, 900e6, 1000e6)
fw, fc = [], []
for e in range(2):
    for f in f_list:
        P = 1.0 / (f * tau)
        fw.append(fund(inl[e, :min(N, int(np.floor(P)) + 1)], P))
        fc.append(fund(inl[e], P))
rf_off = float(np.mean(T[1] - T[0])) / tau          # falling vs rising edge, taps
t_stop = first(crossings(t, vg, vdd / 2, False), t_ref, "g falling edge") - t_ref
w = (t > tin_r - 0.15e-9) & (t < tin_r + 0.35e-9)
c_in = -np.trapezoid(iin[w], t[w]) / vdd
# na to d(N): the first edge (in rising after en)
t_na = first(crossings(t, a[:, col["v(xdut.na)"]], vdd / 2, False), t_en, "na falling edge")
na_dn = first(crossings(t, a[:, dcol[N]], vdd / 2), t_na, f"d{N} edge") - t_na


# ---------------------------------------------------------- runs B, C
def sweep(name):
    head, a = load(name)
    col = {h: k for k, h in enumerate(head)}
    t = a[:, 0]
    iref, vref, vin, idd = (a[:, col[k]] for k in ("varef#branch", "v(ref)", "v(in)", "vd#branch"))
    vg, vdn, vna = a[:, col["v(xdut.g)"]], a[:, col[f"v(xdut.d{N})"]], a[:, col["v(xdut.na)"]]
    qc = [col[f"q{i}"] for i in range(N) if f"q{i}" in col]
    if len(qc) != N:
        fail(f"{name}: {len(qc)} q columns, chain has {N} taps")
    q = a[:, qc]
    # ref's edges from its source's first (1 ns on): the refbuf may settle from the operating point
    tr = crossings(t, vref, vdd / 2, True)
    tf = crossings(t, vref, vdd / 2, False)
    tr, tf = tr[tr > 1e-9], tf[tf > 1e-9]
    ir = crossings(t, vin, vdd / 2, True)
    ifl = crossings(t, vin, vdd / 2, False)
    if len(tr) < 8:
        fail(f"{name}: {len(tr)} ref edges")
    w = (t > tr[0] - 0.15e-9) & (t < tr[0] + 0.45e-9)
    c_ref = -np.trapezoid(iref[w], t[w]) / vdd
    gr = crossings(t, vg, vdd / 2, True)
    gf = crossings(t, vg, vdd / 2, False)
    dn = crossings(t, vdn, vdd / 2)
    nac = crossings(t, vna, vdd / 2)
    obs = []      # (type, b, delta0) delta0 = ref - latest in edge of that type
    tvalid, tcore, hold_err, bubbles, bubble_taps = 0.0, 0.0, 0, 0, 0
    fills, margins = [], []
    for k in range(len(tr) - 1):
        t0, t1 = tr[k], tr[k + 1]
        w = (t > t0) & (t < t1)
        j1 = np.searchsorted(t, t1 - 30e-12)
        raw = q[j1] > vdd / 2
        # bubble correction (majority of 3, as a decoder would do)
        code = raw.copy()
        code[1:-1] = (raw[:-2].astype(int) + raw[1:-1] + raw[2:]) >= 2
        nb = int(np.sum(code != raw))
        bubbles += nb > 0
        bubble_taps = max(bubble_taps, nb)
        bnd = np.nonzero(code[1:] != code[:-1])[0] + 1
        near = set()
        for b in list(bnd) + [0, N]:        # an edge may sit at either end
            near.update((b - 2, b - 1, b, b + 1))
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
        # restart after ref falls: the first edge na passes after g rises
        # (g rising releases na at once if `in` is high), then na to d(N)
        f = tf[(tf > t0) & (tf < t1)]
        if len(f) != 1:
            fail(f"{name}: {len(f)} ref falling edges between samples at {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
        g1 = gr[(gr > f[0]) & (gr < t1)]
        if len(g1) != 1:
            fail(f"{name}: g did not rise once between ref falling at {f[0] * 1e9:.2f} ns and the next ref edge")
        n1 = nac[(nac > g1[0] - 0.05e-9) & (nac < t1)]
        if len(n1) == 0:
            fail(f"{name}: na passed no edge between the restart at {g1[0] * 1e9:.2f} ns and the next ref edge")
        full = n1[0] + na_dn
        fills.append(full - f[0])
        margins.append(t1 - full)
    return dict(t=t, idd=idd, tr=tr, tf=tf, ir=ir, gf=gf, gr=gr, dn=dn, obs=obs, tvalid=tvalid, tcore=tcore,
                c_ref=c_ref, bubble_taps=bubble_taps, hold=hold_err, bubbles=bubbles,
                T=float(np.mean(np.diff(ir))), fills=fills, margins=margins)


runs = [sweep("tdc_1g.txt"), sweep("tdc_800m.txt")]
rows = []
for r, run in enumerate(runs):
    Tp = run["T"]
    for typ in (0, 1):
        o = [(b, d0) for (ty, b, d0) in run["obs"] if ty == typ]
        if not o:
            continue
        b = np.array([x[0] for x in o], float)
        d0 = np.array([x[1] for x in o])
        ph = 2 * np.pi * (d0 - (b - 0.5) * tau) / Tp
        c = np.angle(np.mean(np.exp(1j * ph))) * Tp / (2 * np.pi)
        m = np.round((c + (b - 0.5) * tau - d0) / Tp)
        for bb, dd in zip(b, d0 + m * Tp):
            rows.append((r, typ, bb, dd))
rows = np.array(rows)
if len(rows) < 20:
    fail("too few decoded boundaries")
groups = sorted(set((int(x[0]), int(x[1])) for x in rows))
A = np.zeros((len(rows), 1 + len(groups)))
A[:, 0] = rows[:, 3] * 1e12
for g, key in enumerate(groups):
    sel = (rows[:, 0] == key[0]) & (rows[:, 1] == key[1])
    A[sel, 1 + g] = 1
y = rows[:, 2] - 0.5
sol, *_ = np.linalg.lstsq(A, y, rcond=None)
res = y - A @ sol
tau_code = 1.0 / sol[0]              # ps

# run B: the loop cycle (ref rises, high 10 ns, low 10 ns, rises): power, stop
B = runs[0]
t, idd, tr, ir = B["t"], B["idd"], B["tr"], B["ir"]
# (source edges at 10 and 30 ns; the refbuf delays the pin)
if not (10e-9 < tr[0] < 11.5e-9 and abs(tr[1] - tr[0] - 20e-9) < 0.3e-9):
    fail("run B: the loop cycle's ref edges are not 20 ns apart, the first 0-1.5 ns after 10 ns")
win0 = ir[(ir > 3e-9) & (ir < tr[0] - 0.1e-9)]
if len(win0) < 2:
    fail("no whole `in` period before the first ref edge")
sel = (t >= win0[0]) & (t <= win0[-1])
p_chain = -np.trapezoid(idd[sel], t[sel]) / (win0[-1] - win0[0]) * vdd
sel = (t >= tr[0]) & (t <= tr[1])
p_loop = -np.trapezoid(idd[sel], t[sel]) / (tr[1] - tr[0]) * vdd
g_stop = B["gf"][(B["gf"] > tr[0]) & (B["gf"] < tr[0] + 3e-9)]
g_run = B["gr"][(B["gr"] > tr[0] + 3e-9) & (B["gr"] < tr[1])]
if len(g_stop) != 1 or len(g_run) != 1:
    fail("run B: g did not fall once after ref rose and rise once after it fell (loop cycle)")
quiet0 = g_stop[0] + N * tau + 0.5e-9          # drained: span plus margin
if quiet0 > g_run[0] - 1e-9:
    fail("run B: the loop cycle is too short to see the chain stopped")
stopped_edges = int(np.sum((B["dn"] > quiet0) & (B["dn"] < g_run[0])))
fills = B["fills"] + runs[1]["fills"]
margins = B["margins"] + runs[1]["margins"]
if len(fills) < 10:
    fail(f"only {len(fills)} restarts measured")

if not (5e-12 < tau < 100e-12):
    fail(f"tau {tau} out of range")
print(f"n_taps = {N}")
print(f"tap_ps = {tau * 1e12:.3f}")
print(f"tap_rise_ps = {taus[0] * 1e12:.3f}")
print(f"tap_fall_ps = {taus[1] * 1e12:.3f}")
print(f"tap_chain_ps = {np.mean(taus_chain) * 1e12:.3f}")
print(f"span_ns = {N * tau * 1e9:.4f}")
print(f"ck_delay_ns = {(np.mean(s) - t_ref) * 1e9:.4f}")
print(f"ck_skew_ps = {(np.max(s) - np.min(s)) * 1e12:.3f}")
print(f"inl_taps = {np.max(np.abs(inl)):.4f}")
print(f"inl_fund_taps = {max(fw):.4f}")
print(f"inl_fund_chain_taps = {max(fc):.4f}")
print(f"dnl_taps = {np.max(np.abs(dnl)):.4f}")
print(f"rise_fall_offset_taps = {rf_off:.3f}")
print(f"gate_stop_ns = {t_stop * 1e9:.4f}")
print(f"stopped_dn_edges = {stopped_edges}")
print(f"chain_fill_ns = {max(fills) * 1e9:.4f}")
print(f"fill_margin_ns = {min(margins) * 1e9:.4f}")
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
print(f"power_mw = {p_loop * 1e3:.4f}")


# ---------------------------------------------------------- tap table
def write_taps(T0, inl0, tau0):
    """Writes tdc_taps.txt in $SIGNOFF_DIR: one line a tap (flop) of the
    rising `in` edge (run A). It prints nothing on stdout and never changes
    the exit status; a failure to write is reported on stderr."""
    env = os.environ.get
    corner = env("SIGNOFF_CORNER")
    where = [f"process {env('SIGNOFF_PROCESS')}" if env("SIGNOFF_PROCESS") else "",
             f"vdd {env('SIGNOFF_VDD')} V" if env("SIGNOFF_VDD") else "",
             f"temp {env('SIGNOFF_TEMP')} C" if env("SIGNOFF_TEMP") else "",
             f"res {env('SIGNOFF_RES')}" if env("SIGNOFF_RES") else "",
             f"cap {env('SIGNOFF_CAP')}" if env("SIGNOFF_CAP") else ""]
    where = ", ".join(w for w in where if w)
    seed = env("SIGNOFF_SEED")
    lines = [
        "# tdc_taps.txt: generated by benches/tdc_post.py (post script of bench tdc,",
        "# benches/tdc.sp) from tdc_chain.txt (run A) in this folder; do not edit.",
        f"# corner: {corner if corner else 'unknown (SIGNOFF_CORNER not set)'}"
        + (f" ({where})" if where else "")
        + (f"; seed: {seed}" if seed else "; seed: unknown (SIGNOFF_SEED not set)"),
        f"# taps (flops q0..q{N - 1}): {N}; edge: rising `in` (DCO) edge, the edge the loop's eps",
        f"# counts; its tap (least-squares slope of T_i) tau_rise = {tau0 * 1e12:.4f} ps;"
        f" T_0 = {T0[0] * 1e12:.4f} ps",
        "# T_i = (theta_i - t_in) - (s_i - t_ref): tap i's switching delay, the ref-to-in",
        "# delay at which the code boundary sits at tap i (chain, clock spine, drivers;",
        "# not each flop's own offset: note tdc-inl-mismatch).",
        "# columns:",
        "#   tap              flop index i, 0 = nearest REF (q0)",
        "#   delay_ps         T_(i+1) - T_i, from tap i's switching delay to tap i+1's;",
        "#                    nan for the last tap (no flop after it)",
        "#   t_from_start_ps  T_i - T_0",
        "#   inl_taps         (T_i - least-squares line of T over all taps) / tau_rise",
    ]
    for i in range(N):
        d = f"{(T0[i + 1] - T0[i]) * 1e12:.4f}" if i + 1 < N else "nan"
        lines.append(f"{i} {d} {(T0[i] - T0[0]) * 1e12:.4f} {inl0[i]:.5f}")
    out = os.path.join(D, "tdc_taps.txt")
    try:
        with open(out + ".tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(out + ".tmp", out)
    except OSError as e:
        print(f"tdc_post: tdc_taps.txt not written: {e}", file=sys.stderr)


write_taps(*tap_rows)
