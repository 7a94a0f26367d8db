#!/usr/bin/env python3
"""Olispan noise bench: the DCO's white-FM constant and flicker corner, and
refbuf's jitter per REF edge, for the loop model. Estimates, labelled so:
ngspice has no periodic noise analysis and its devices are silent in a
transient.

noise_lines(run) runs the decks benches/noise_*.sp at run's corner, each in
its own folder under run.dir, one ngspice thread a deck, and returns the
model's table lines; it prints dco_pn_1mhz_dbc, dco_fom_db, dco_c_s and
ref_jitter_ps as figures.

Decks:
  noise_codes.sp  the lock code near 1000 MHz: a dwell at band 0 and mid fine
                  for each header from the slowest, one deck each, up to the
                  first that reaches 1000 MHz, then band dwells at that
                  header in one deck (the band nearest 1000 MHz);
  noise_isf.sp    charge kicks into n1, n2, n3 and vv of one DCO copy against
                  an unkicked copy in the same transient: the impulse
                  sensitivity h_a(x) = dphi/dq of each node a at phase x;
  noise_dc.sp     a DC current into vv of one copy against an untouched
                  one: vv's static sensitivity 2 pi df/di, to which vv's
                  kicked h is scaled (a charge on vv also moves the bias,
                  which settles over tens of ns, longer than a kick's read);
  noise_src.sp    .noise at frozen points of the cycle, the ring's nodes and
                  vv held at the reference copy's voltages: the densities
                  and cross spectra of the noise currents into the held nodes;
  noise_ref.sp    refbuf: the Schmitt's input-referred noise at its upper
                  threshold over the slope of the loop's REF square there.

Equations (Hajimiri and Lee's linear time-varying phase model):
  A charge dq into node a at phase x (of the cycle, 0..1) shifts the phase by
      dphi = Gamma_a(x) dq / q_max,a = h_a(x) dq,
  h_a measured directly (rad/C) as -2 pi dt / T from the shift dt of the
  edges long after the kick, so q_max is never needed. Noise currents i_a
  into the nodes then move the phase as
      dphi/dt = y(t) = sum_a h_a(x(t)) i_a(t).
  With the currents' one-sided densities and cross spectra S_ab(x, f) at
  frozen points x (cyclostationary: white over the harmonics of f0, their
  intensity following the cycle), y has the one-sided density
      S_y(f) = < sum_ab h_a(x) h_b(x) Re S_ab(x, f) >_x     (rad^2/s^2/Hz)
  (<>_x: the mean over the cycle). For white S_y the phase diffuses,
      sigma_phi^2(t) = (S_y / 2) t,   sigma_t^2 = sigma_phi^2 / w0^2,
  so the k-th edge's time has the variance c k T with
      c = S_y / (2 w0^2)   (s),   sigma_T^2 a period = c T,
  and the single-sided phase noise of that random walk is
      L(df) = S_y / (8 pi^2 df^2) = c f0^2 / df^2,
  for one node with stationary noise Hajimiri's
      L(df) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi df)^2).
  Below the bias's roll-off S_y(f) = A + B/f, fitted over the .noise points
  up to 1 MHz: A is the white level (c = A / (2 w0^2)) and B/A the corner
  of L's 1/f^3 part (where it equals the 1/f^2 part). L(1 MHz) takes S_y
  at 1 MHz, flicker included;
      FOM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW),
  P the supply power of the DCO and its bias.
  refbuf: sigma_t = v_n,rms / slope, v_n the noise of the Schmitt's
  deciding voltage over 10 kHz to 10 GHz (its node's own bandwidth lies
  inside), referred to the input by its DC gain; the slope that of the
  loop's REF square at the input pin at the upper threshold.

Approximations: the frozen points treat each point's noise as white over
the harmonics of f0 and weight flicker by <h^2> (an upper estimate of its
upconversion for the ring's devices; exact for the header's and the bias's,
whose sensitivity h_vv barely moves over the cycle); vv's h at its static
level is right at the low offsets that set A and L(1 MHz) and over-states
vv's part above a few MHz; the ring nodes' kicks are read a few cycles
after the kick, so their slow tails are left out; A is the plateau below
the bias's roll-off, so the white FM it gives over-states the DCO's noise
above that roll-off; the lock code's fine pins stay at mid range (the DCO
within half a band step of 1000 MHz); the output buffer's own noise (a
phase floor, not FM) and refbuf's later stages are left out.
"""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from loop import corner_head, log, olmeas, rising_edges, run_deck, sampled  # noqa: E402

F_LOCK = 1000e6            # the lock frequency the DCO decks run near
FINE_MID = 128             # fine pins at mid range
# code dwells (noise_codes.sp): a header from the operating point; the
# bands in one transient, the first dwell longer
HDR_FIRST, HDR_READ = 60e-9, 12e-9
BAND_FIRST, BAND_DWELL, BAND_READ = 45e-9, 15e-9, 8e-9
# kicks (noise_isf.sp)
ISF_WARM = 20e-9           # the ring's start before the first kick
KICK_GAP = 8.206           # periods between kicks: the same node's phase steps by 3*0.206 = 0.618
KICK_SKIP = 4              # periods after a kick before its shift is read
RING_KICKS = 8             # kicks a ring node
VV_KICKS = 3               # kicks into vv
Q_RING = 6e-15             # charge a ring kick (C)
Q_VV = 60e-15              # charge a vv kick (C): vv carries ~3.4 pF
KICK_RAMP = 1e-12          # pulse: 1 ps up, 1 ps flat, 1 ps down (charge = I * 2 ps)
N_FROZEN = 24              # frozen points a cycle (noise_src.sp)
# static sensitivity of vv (noise_dc.sp): the offset and the read window,
# after the bias's slow settling
I_DC = 10e-6
DC_STOP, DC_READ = 160e-9, 50e-9
NODES = ("n1", "n2", "n3", "vv")
PAIRS = [(a, b) for a in range(4) for b in range(a + 1, 4)]
C_TDC_REF = loop.C_TDC_REF


def inc_text(run, lines):
    return corner_head(run) + "\n".join(lines) + "\n"


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    rows = Path(path).read_text().splitlines()
    if len(rows) < 3:
        raise SystemExit(f"{path}: too few rows")
    head = rows[0].split()
    idx = []
    for n in names:
        if n not in head:
            raise SystemExit(f"{path}: no vector {n} (have {head})")
        idx.append(head.index(n))
    cols = {n: [] for n in ["time"] + list(names)}
    for r in rows[1:]:
        v = r.split()
        if len(v) != len(head):
            raise SystemExit(f"{path}: unparsed row {r!r}")
        try:
            cols["time"].append(float(v[0]))
            for n, i in zip(names, idx):
                cols[n].append(float(v[i]))
        except ValueError:
            raise SystemExit(f"{path}: unparsed row {r!r}")
    return cols


def mean_over(cols, name, t0, t1):
    """Time average of a column over [t0, t1] (trapezoids)."""
    t, v = cols["time"], cols[name]
    area = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        s = (v[k] - v[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 0.0
        va, vb = v[k - 1] + s * (a - t[k - 1]), v[k - 1] + s * (b - t[k - 1])
        area += 0.5 * (va + vb) * (b - a)
    if t[0] > t0 or t[-1] < t1:
        raise SystemExit(f"mean of {name}: the window {t0}-{t1} leaves the data")
    return area / (t1 - t0)


def dwell_run(run, name, points, first, dwell, read):
    """One transient through the code points; each point's frequency over
    the end of its dwell and the bias voltages there."""
    starts = [0.0] + [first + k * dwell for k in range(len(points) - 1)]
    ends = starts[1:] + [first + (len(points) - 1) * dwell]
    lines = loop.code_sources(run.vdd, points, starts, node="{}", digits=6) + [f".csparam t_stop={ends[-1]:.6e}"]
    d, _ = run_deck(run, name, "noise_codes.sp", "run.inc", inc_text(run, lines))
    out = []
    for p, te in zip(points, ends):
        m = olmeas("freq", d / "codes.txt", "v(out)", "--from", te - read, "--to", te, "--thr", run.vdd / 2)
        if "freq_hz" not in m or m.get("edges", 0) < 4:
            raise SystemExit(f"{name}: no frequency at code {p}")
        ts = [te - read + read * (k + 0.5) / 24 for k in range(24)]
        bias = {k: sum(sampled(d / "codes.txt", v, ts)) / len(ts)
                for k, v in (("vbp", "v(vbp)"), ("vv", "v(xdco.vv)"), ("ya", "v(xbias.ya)"))}
        out.append((m["freq_hz"], bias))
    return out


def lock_codes(run):
    """The slowest header whose band 0 (mid fine) reaches 1000 MHz, then the
    band nearest 1000 MHz at that header, fine at mid: header_for and
    band_for of benches/loop.py's Fits, by short dwells."""
    hdr = None
    for h in range(4):
        # each header from its own operating point: a header change kicks vbp
        (f, _), = dwell_run(run, f"codes_header{h}", [(h, 0, FINE_MID)], HDR_FIRST, 0, HDR_READ)
        log(f"noise ({run.corner}): header {h}, band 0, mid fine: {f / 1e6:.1f} MHz")
        if f >= F_LOCK:
            hdr = h
            break
    if hdr is None:
        raise SystemExit(f"noise: no header reaches {F_LOCK / 1e6:.0f} MHz at band 0")
    bs = dwell_run(run, "codes_band", [(hdr, b, FINE_MID) for b in range(16)], BAND_FIRST, BAND_DWELL, BAND_READ)
    log(f"noise ({run.corner}): header {hdr}, bands 0-15 at mid fine: "
        + ", ".join(f"{f / 1e6:.0f}" for f, _ in bs) + " MHz")
    band = min(range(16), key=lambda b: abs(bs[b][0] - F_LOCK))
    return hdr, band, FINE_MID, bs[band][0], bs[band][1]


def kick_plan(period):
    """Kick times and nodes: ring nodes in turn, vv kicks spread among them."""
    seq = [NODES[k % 3] for k in range(3 * RING_KICKS)]
    for k in range(VV_KICKS):
        seq.insert(round((k + 0.5) * len(seq) / VV_KICKS) + k, "vv")
    return [(ISF_WARM + j * KICK_GAP * period, node) for j, node in enumerate(seq)]


def kick_sources(plan):
    lines = []
    for node in NODES:
        q = Q_VV if node == "vv" else Q_RING
        amp = q / (2 * KICK_RAMP)
        pts = ["0 0"]
        for t, n in plan:
            if n == node:
                for dt, a in ((-1.5, 0), (-0.5, amp), (0.5, amp), (1.5, 0)):
                    pts.append(f"{t + dt * KICK_RAMP:.12e} {a:.6e}")
        lines.append(f"ik_{node} 0 xdk.{node} pwl({' '.join(pts)}) $ kicks into {node}")
    return lines


def line_fit(pts):
    n = len(pts)
    mt = sum(t for t, _ in pts) / n
    my = sum(y for _, y in pts) / n
    stt = sum((t - mt) ** 2 for t, _ in pts)
    b = sum((t - mt) * (y - my) for t, y in pts) / stt if stt > 0 else 0.0
    return lambda t: my + b * (t - mt)


def isf(run, hdr, band, fine, f_est, bias):
    """The impulse sensitivities h_a(x) (rad/C) of n1, n2, n3 and vv, and the
    reference copy's frequency, supply power and frozen points."""
    period = 1 / f_est
    plan = kick_plan(period)
    t_stop = plan[-1][0] + (KICK_GAP + 2) * period
    lines = [f".param hdr={hdr} band={band} fine={fine}",
             f".param ic_vbp={bias['vbp']:.5f} ic_vv={bias['vv']:.5f} ic_ya={bias['ya']:.5f}",
             f".csparam t_stop={t_stop:.6e}"] + kick_sources(plan)
    d, _ = run_deck(run, "isf", "noise_isf.sp", "run.inc", inc_text(run, lines))
    path = d / "isf.txt"
    late = (plan[-1][0] + (KICK_SKIP + 1) * period, t_stop)
    m1 = olmeas("freq", path, "v(xdr.n1)", "--from", late[0], "--to", late[1])
    m2 = olmeas("freq", path, "v(xdr.n2)", "--from", late[0], "--to", late[1])
    for m in (m1, m2):
        if "freq_hz" not in m or "thr" not in m:
            raise SystemExit("isf: no frequency or threshold on the reference copy")
    f0 = m1["freq_hz"]
    if abs(f0 / f_est - 1) > 0.03:
        raise SystemExit(f"isf: the reference copy runs at {f0 / 1e6:.2f} MHz, the code dwell gave {f_est / 1e6:.2f}")
    period = 1 / f0
    ek = rising_edges(path, "v(xdk.n2)", m2["thr"])
    er = rising_edges(path, "v(xdr.n2)", m2["thr"])
    e1 = rising_edges(path, "v(xdr.n1)", m1["thr"])
    if len(ek) != len(er) or len(er) < 10:
        raise SystemExit(f"isf: the copies have {len(ek)} and {len(er)} n2 edges")
    diff = [(r, k - r) for k, r in zip(ek, er)]
    if max(abs(x) for _, x in diff) > period / 4:
        raise SystemExit("isf: the kicked copy slipped against the reference")
    if any(abs(x) > 1e-14 for t, x in diff if t < plan[0][0] - 1.5e-12):
        raise SystemExit("isf: the copies differ before the first kick")
    # each kick's step: lines through the clean edges before and after it
    times = [t for t, _ in plan] + [t_stop]
    segs = []
    for j in range(len(plan)):
        lo = times[j] + KICK_SKIP * period
        segs.append([(t, x) for t, x in diff if lo < t < times[j + 1] - 2e-12])
    pre0 = [(t, x) for t, x in diff if plan[0][0] - 6 * period < t < plan[0][0] - 2e-12]
    h = {n: [] for n in NODES}
    for j, (tk, node) in enumerate(plan):
        before = pre0 if j == 0 else segs[j - 1]
        after = segs[j]
        if len(before) < 3 or len(after) < 3:
            raise SystemExit(f"isf: too few clean edges around kick {j} ({len(before)}, {len(after)})")
        step = line_fit(after)(tk) - line_fit(before)(tk)
        q = Q_VV if node == "vv" else Q_RING
        prev = [e for e in e1 if e <= tk]
        nxt = [e for e in e1 if e > tk]
        if not prev or not nxt:
            raise SystemExit(f"isf: no n1 edges around kick {j}")
        x = (tk - prev[-1]) / (nxt[0] - prev[-1])
        h[node].append((x, -2 * math.pi * step / period / q))
    for node in NODES:
        h[node].sort()
        log(f"noise isf ({run.corner}): {node}: "
            + ", ".join(f"{x:.3f}:{v * 1e-12:+.3f}" for x, v in h[node]) + " (phase: rad/pC)")
    # frozen points: one late cycle of the reference copy
    cyc = [e for e in e1 if e > late[0]]
    if len(cyc) < 2:
        raise SystemExit("isf: no whole late cycle on the reference copy")
    ta, tb = cyc[-2], cyc[-1]
    xs = [(p + 0.5) / N_FROZEN for p in range(N_FROZEN)]
    ts = [ta + x * (tb - ta) for x in xs]
    frozen = {n: sampled(path, f"v(xdr.{n})", ts) for n in NODES}
    # supply power over whole late cycles
    cols = read_wrdata(path, ["i(vddr)"])
    whole = [e for e in e1 if e > late[0]]
    p_w = -mean_over(cols, "i(vddr)", whole[0], whole[-1]) * run.vdd
    if not 0 < p_w < 0.1:
        raise SystemExit(f"isf: the DCO's supply power {p_w} W is out of range")
    return h, f0, p_w, xs, frozen


def static_vv(run, hdr, band, fine, bias):
    """vv's static sensitivity 2 pi df/di (rad/C) from a DC current into vv."""
    lines = [f".param hdr={hdr} band={band} fine={fine} i_dc={I_DC}",
             f".param ic_vbp={bias['vbp']:.5f} ic_vv={bias['vv']:.5f} ic_ya={bias['ya']:.5f}",
             f".csparam t_stop={DC_STOP:.6e}"]
    d, _ = run_deck(run, "dc", "noise_dc.sp", "run.inc", inc_text(run, lines))
    f = {}
    for copy in ("xdo", "xdr"):
        m = olmeas("freq", d / "dc.txt", f"v({copy}.n2)", "--from", DC_STOP - DC_READ, "--to", DC_STOP)
        if "freq_hz" not in m or m.get("edges", 0) < 20:
            raise SystemExit(f"dc: no frequency on copy {copy}: see {d}")
        f[copy] = m["freq_hz"]
    h_dc = 2 * math.pi * (f["xdo"] - f["xdr"]) / I_DC
    log(f"noise dc ({run.corner}): {I_DC * 1e6:.0f} uA into vv moves the DCO by"
        f" {(f['xdo'] - f['xdr']) / 1e6:+.3f} MHz from {f['xdr'] / 1e6:.2f} MHz: h_vv {h_dc * 1e-12:.3f} rad/pC")
    if not 0.1e12 < h_dc < 100e12:
        raise SystemExit(f"dc: vv's static sensitivity {h_dc:.3e} rad/C out of range")
    return h_dc


def h_at(samples, x):
    """Periodic linear interpolation of the measured sensitivities at phase x."""
    pts = samples + [(samples[0][0] + 1, samples[0][1])]
    prev = (samples[-1][0] - 1, samples[-1][1])
    for p in pts:
        if p[0] >= x:
            return prev[1] + (p[1] - prev[1]) * (x - prev[0]) / (p[0] - prev[0])
        prev = p
    raise SystemExit(f"no sensitivity at phase {x}")


def sources(run, hdr, band, fine, xs, frozen):
    """Re S_ab(x_p, f) (A^2/Hz) at each frozen point, and the frequencies."""
    lines = [f".param hdr={hdr} band={band} fine={fine}", ".control"]
    for n in NODES:
        lines.append(f"let fz_{n} = vector({len(xs)})")
        lines += [f"let fz_{n}[{p}] = {v:.6f}" for p, v in enumerate(frozen[n])]
    lines.append(".endc")
    d, _ = run_deck(run, "src", "noise_src.sp", "run.inc", inc_text(run, lines))
    dens = {}
    freqs = {}
    rows = (d / "nz.txt").read_text().splitlines()
    for row in rows[1:]:
        m = re.fullmatch(r"nz (\d+) (\d+) (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*", row)
        if not m:
            raise SystemExit(f"src: unparsed line in {d / 'nz.txt'}: {row!r}")
        p, o, k = int(m[1]), int(m[2]), int(m[3])
        dens[p, o, k] = float(m[5]) ** 2
        freqs[k] = float(m[4])
    nk = len(freqs)
    if nk < 5 or len(dens) != len(xs) * 10 * nk:
        raise SystemExit(f"src: {len(dens)} noise densities read, {len(xs) * 10 * nk} expected: see {d}")
    fr = [freqs[k] for k in range(nk)]
    s = []
    for p in range(len(xs)):
        sp = []
        for k in range(nk):
            m = [[0.0] * 4 for _ in range(4)]
            for a in range(4):
                m[a][a] = dens[p, a, k]
            for i, (a, b) in enumerate(PAIRS):
                m[a][b] = m[b][a] = 0.5 * (dens[p, a, k] + dens[p, b, k] - dens[p, 4 + i, k])
            sp.append(m)
        s.append(sp)
    return fr, s


def refbuf_jitter(run):
    inc = inc_text(run, [f".param c_tdc_ref={C_TDC_REF}"])
    d, text = run_deck(run, "ref", "noise_ref.sp", "run.inc", inc)
    got = {}
    for key in ("vth_up_v", "slope_v_per_s", "noise_in_v", "gain_dc", "jitter_s"):
        m = re.findall(rf"(?m)^{key} = ([-+0-9.eE]+)\s*$", text)
        if not m:
            raise SystemExit(f"ref: the deck printed no {key}: see {d / 'ngspice.log'}")
        got[key] = float(m[-1])
    if not 0.2 * run.vdd < got["vth_up_v"] < 0.9 * run.vdd:
        raise SystemExit(f"ref: upper threshold {got['vth_up_v']} V out of range")
    if not 0 < got["jitter_s"] < 10e-12:
        raise SystemExit(f"ref: jitter {got['jitter_s']} s out of range")
    log(f"noise refbuf ({run.corner}): upper threshold {got['vth_up_v']:.3f} V, square's slope there"
        f" {got['slope_v_per_s'] * 1e-9:.2f} V/ns, input-referred noise {got['noise_in_v'] * 1e6:.1f} uV rms"
        f" (DC gain {got['gain_dc']:.3f}), jitter {got['jitter_s'] * 1e15:.1f} fs rms (estimate)")
    return got["jitter_s"]


def noise_lines(run, hdr=None, band=None, fine=None):
    """The model's noise rows at run's corner. hdr, band, fine: the DCO's
    pin codes (fine as its pins, 128 mid); by default the lock code near
    1000 MHz from short dwells (noise_codes.sp)."""
    t0 = time.time()
    with ThreadPoolExecutor(3) as pool:
        ref = pool.submit(refbuf_jitter, run)
        if hdr is None or band is None or fine is None:
            hdr, band, fine, f_est, bias = lock_codes(run)
        else:
            (f_est, bias), = dwell_run(run, "codes", [(hdr, band, fine)], HDR_FIRST, 0, HDR_READ)
        log(f"noise ({run.corner}): DCO at header {hdr}, band {band}, fine pins {fine}: {f_est / 1e6:.1f} MHz"
            " by the code dwell")
        dc = pool.submit(static_vv, run, hdr, band, fine, bias)
        h, f0, p_w, xs, frozen = isf(run, hdr, band, fine, f_est, bias)
        fr, s = sources(run, hdr, band, fine, xs, frozen)
        h_dc = dc.result()
        ref_j = ref.result()
    # vv: its kicks' phase dependence at its static level (the bias's slow
    # settling, which the kicks' short reads leave out, included)
    mean_vv = sum(v for _, v in h["vv"]) / len(h["vv"])
    log(f"noise ({run.corner}): vv's static sensitivity is {h_dc / mean_vv:.3f} x its kicks' mean")
    h["vv"] = [(x, v * h_dc / mean_vv) for x, v in h["vv"]]
    # S_y(f): the weighted densities, averaged over the frozen points; and
    # the share of vv's own term
    sy, share_vv = [], []
    for k in range(len(fr)):
        acc = own = 0.0
        for p, x in enumerate(xs):
            w = [h_at(h[n], x) for n in NODES]
            acc += sum(w[a] * w[b] * s[p][k][a][b] for a in range(4) for b in range(4))
            own += w[3] ** 2 * s[p][k][3][3]
        sy.append(acc / len(xs))
        share_vv.append(own / acc if acc > 0 else 0.0)
    if min(sy) <= 0:
        raise SystemExit("noise: a weighted density is not positive")
    log(f"noise ({run.corner}): S_y(f) (rad^2/s^2/Hz; vv's own share): "
        + ", ".join(f"{f:.3g}:{v:.3e} ({x:.2f})" for f, v, x in zip(fr, sy, share_vv)))
    # white level and flicker: S_y = A + B/f fitted over the offsets up to
    # 1 MHz (least squares in relative error)
    low = [(f, v) for f, v in zip(fr, sy) if f <= 1.0001e6]
    if len(low) < 3:
        raise SystemExit("noise: too few .noise points up to 1 MHz")
    uu = sum(1 / v ** 2 for f, v in low)
    uv = sum(1 / (f * v ** 2) for f, v in low)
    vv = sum(1 / (f * v) ** 2 for f, v in low)
    u1 = sum(1 / v for f, v in low)
    v1 = sum(1 / (f * v) for f, v in low)
    det = uu * vv - uv ** 2
    a_w = (u1 * vv - v1 * uv) / det
    b_f = (v1 * uu - u1 * uv) / det
    if a_w <= 0:
        raise SystemExit(f"noise: no white level in S_y up to 1 MHz (A = {a_w:.3e})")
    resid = max(abs((a_w + b_f / f) / v - 1) for f, v in low)
    if b_f <= 0:
        log(f"noise ({run.corner}): no flicker rise in S_y up to 1 MHz (B = {b_f:.3e}): corner 0")
    f_fl = max(0.0, b_f / a_w)
    w0 = 2 * math.pi * f0
    c = a_w / (2 * w0 ** 2)
    k1 = min(range(len(fr)), key=lambda k: abs(math.log10(fr[k] / 1e6)))
    if abs(fr[k1] / 1e6 - 1) > 1e-3:
        raise SystemExit("noise: the .noise sweep has no 1 MHz point")
    pn1 = 10 * math.log10(sy[k1] / (8 * math.pi ** 2 * 1e12))
    fom = pn1 - 20 * math.log10(f0 / 1e6) + 10 * math.log10(p_w / 1e-3)
    for name, v, lo, hi in (("c", c, 1e-22, 1e-12), ("L(1 MHz)", pn1, -140, -50), ("FOM", fom, -175, -110),
                            ("the fit's largest error", resid, -1, 0.5)):
        if not lo < v < hi:
            raise SystemExit(f"noise: {name} = {v} out of range ({lo}, {hi})")
    # where S_y falls to A/2 above 1 MHz (the bias's roll-off)
    half = "beyond the sweep"
    for k in range(k1 + 1, len(fr)):
        if sy[k] < a_w / 2:
            u = math.log(sy[k - 1] / (a_w / 2)) / math.log(sy[k - 1] / sy[k])
            half = f"{fr[k - 1] * (fr[k] / fr[k - 1]) ** u / 1e6:.2f} MHz"
            break
    log(f"noise ({run.corner}): f0 {f0 / 1e6:.2f} MHz, P {p_w * 1e3:.3f} mW (DCO and bias); S_y = A + B/f up to"
        f" 1 MHz: A {a_w:.3e} rad^2/s^2/Hz, corner B/A {f_fl / 1e3:.1f} kHz (fit within {resid * 100:.0f}%);"
        f" S_y falls to A/2 at {half}, to {sy[-1] / a_w:.3g} A at {fr[-1] / 1e6:.0f} MHz; c {c:.3e} s"
        f" (sigma_T {math.sqrt(c / f0) * 1e15:.1f} fs a period), L(1 MHz) {pn1:.1f} dBc/Hz, FOM {fom:.1f} dB;"
        f" {time.time() - t0:.0f} s")
    print(f"dco_pn_1mhz_dbc = {pn1:.2f}")
    print(f"dco_fom_db = {fom:.2f}")
    print(f"dco_c_s = {c:.4e}")
    print(f"ref_jitter_ps = {ref_j * 1e12:.4g}")
    return [f"dco_c_s {c:.4e}",
            f"dco_flicker_hz {f_fl:.4e}",
            f"ref_jitter_s {ref_j:.4e}"]
