#!/usr/bin/env python3
"""Olispan loop bench: the closed loop in ngspice with the logic co-simulated.

    python3 benches/loop.py loop     fits, then runs S, T1 and T2 side by side
    python3 benches/loop.py fstep    fits, then run F (the frequency step)
    python3 benches/loop.py timing   R11: cost of the whole transistor deck
    python3 benches/loop.py behav    the first loop: every analog block behavioural

Run by signoff as the command bench `loop` (signoff/olispan.toml), which sets
SIGNOFF_HEADER (models at the corner), SIGNOFF_NETLIST (the seven blocks as
transistors), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER/_VDD/_TEMP.
The decks are files in benches/ (loop_dco.sp, loop_delays.sp, loop_settle.sp,
loop_t.sp, loop_behav.sp); this script writes each run's parameter file
(run.inc or fit.inc: the corner's models and netlists, parameters, fitted
tables, the TDC's bridges and the logic) into the run's own folder, runs the
deck there, one ngspice thread a run, and measures.

Runs (Olispan architecture, "Benches and sign-off"; design review R1, R7,
R10, R11, F1, F2, F7, F12):
  fits    the transistor DCO as the loop loads it (the analog top, codes from
          kit buffers, REF high): header, band and fine tables by short dwells,
          then, for T1 and T2, the preset word, the bias and the ring's supply
          read at the time the loop closes; refbuf's and the divider's delays,
          once.
  S       behavioural DCO (d_osc on the fitted fine table) and divider (its
          delay fitted above); refbuf, TDC and retime as transistors; logic in
          d_cosim. N = 19.875, from the fitted lock word with a phase error of
          about 0.33 UI when the loop closes; ends 1 us after the logic's lock
          rises, at 1.5 us at the earliest, 2.6 us at the latest.
          -> settle_us, freq_err_ppm
  F       as S, started at the lock phase; N steps by 1/16 to 19.9375 0.1 us
          after the loop closes; 1.5 us sampled (make fstep; its model side
          comes with the model).
  T1, T2  every analog block as transistors, ten reference cycles after the
          loop closes: T1 at N = 15.875 (moduli 14-18 across 16) starting
          0.19 UI late, T2 at N = 20 (1000 MHz) 0.19 UI early; from the
          logic's reset state and the fit deck's bias voltages, run again once
          (word and REF moved) where the open-loop part falls outside bounds.
          -> count_errors, sign_errors, power_mw (T2)
The loop closes once the logic has measured the TDC's gain from its words
(rtl/gain_est.sv); no preset gain enters a run. Lock figures come from DCO
edges against the ideal N x 50 MHz timeline, never from the logic's own phase
error (R1). Each run's figures are printed whatever the other runs gave.
"""

import math
import os
import re
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
T_BENCH = time.time()      # each run's start is printed from here
BENCHES = ROOT / "benches"
OLMEAS = ROOT / "build" / "model" / "olmeas"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6
T_REF = 1 / F_REF
FRAC_BITS = 20
N_S = 19.875               # runs S and F
N_F = N_S + 1 / 16         # run F after its step (F12)
N_T1, N_T2 = 15.875, 20.0
LOCK_WINDOW_UI = 1 / 16    # the lock detector's window, +-1/16 UI about the final phase
HOLD_S = 1.0e-6            # the lock is held at least 1 us to the end of the run
S_MIN_END, S_CAP = 1.5e-6, 2.6e-6
S_START_UI = 0.33          # S: phase error when the loop closes (>= 1/4 UI required)
T_START_UI = 0.19          # T1 late by this, T2 early: the middle of PROBE_E_UI
T_CYCLES = 10
F_STEP_AFTER = 0.1e-6      # F: the step, this long after the loop closes
F_TAIL = 1.5e-6
RESET_AFTER_REF = 10e-9    # reset is released this long after REF's first edge
# T decks start from the logic's reset state (en high, the preset codes: the
# deck ORs each pin with its reset value until 0.5 ns, since d_cosim gives 0
# until the logic's first event) and from the bias voltages that the fit deck
# reads at the same codes (.ic), so the ring runs from 1 ns at its settled
# frequency (a copy of T1's deck at slow, build/dev/tx/b2: 794.56-794.66 MHz
# in every window from 0 to 320 ns; without the preset voltages it rose from
# 786 MHz for 160 ns, and with en low at the operating point from 0 at 52 ns;
# note loop-t-bias-settle). The preset read (fit deck) starts the same way
# from its fine table's voltages, so its edges place REF for the T deck.
T_PAUSE = 20e-9            # T runs: REF is placed at this time, from the ring's start
T_REF_LO = 30e-9           # T runs: REF's first edge lies in [T_REF_LO, T_REF_LO + 20 ns)
# The logic's start-up, counted in REF edges from the first (index 0): with
# reset released 10 ns after REF edge 0, R (the predicted phase) pairs with
# REF edge J_R at 0, and the first word from a closed loop answers REF edge
# J_CLOSE (rtl/gain_est.sv: two seed periods, one division). Each run checks
# both against the logic's trace and fails if they moved.
J_R = 2
J_CLOSE = 11
J_LATE = 3                 # T runs: g may come up to this many edges later (see probe_t)
# TDC: ref pin to its flops' clock at each corner (bench tdc, schematic); it
# only places REF for a run's start error, which each run then measures
T_TDC_CK = {"tt": 0.207e-9, "slow": 0.256e-9, "fast": 0.170e-9}
# TDC: its reading is of the in pin's phase this long before its flops'
# clock: the head's delay from the in pin to the chain, less the flops'
# decision time. From the T runs at tt (build/signoff/dev-loop-tt: the lock
# phase their open-loop words locate lay 57-90 ps from the estimate without
# it); slow and fast scaled from tt by the TDC's tap (bench tdc, nominal).
# Like T_TDC_CK it only places REF; every run measures its own start.
T_TDC_HEAD = {"tt": 70e-12, "slow": 91e-12, "fast": 54e-12}
C_TDC_IN = 3.4e-15         # TDC: its in pin's load on the DCO (tdc bench)
C_TDC_REF = 9.4e-15        # TDC: its ref pin's load on refbuf (tdc bench)
FIT_START = 30e-9          # band sweep: the first dwell starts here (it only picks the band)
FIT_DWELL = 20e-9          # one code point; its frequency is read over the last 12 ns
FIT_READ = 12e-9
# header fits and fine tables: read from 160 ns, once the ring has settled
# from its start (note loop-fit-header-start; the fit decks' operating point
# comes from ngspice's true gmin stepping at some corners, note
# loop-op-start: the reads come after the start has died out)
FIT_START_HDR = 160e-9
TMAX_T = 20e-12            # transistor DCO decks: 50 steps a 1 GHz cycle (known here)
TDC_WORD_PORTS = 4         # the TDC word crosses d_cosim in 32-bit ports (F1)
# d_cosim's output delay: longer than every deck's step ceiling (50 ps in S
# and F, 20 ps in T), so it never cuts a step short for a logic output; when
# it does, it drops the input events queued behind it, a ckr edge among them
# (note loop-cosim-dropped-clock)
COSIM_DELAY = 60e-12
T_CAL = 5                  # T runs: open-loop cycles before closing that locate the TDC's reading
PROBE_F_HZ = 0.48e6        # T runs: an open-loop part within this of N f_ref (the run's check: 0.5 MHz)
PROBE_E_UI = (0.08, 0.30)  # ... and a start error of the placed sign within this (placed for 0.19;
                           # the run's own check: over the lock window, 1/16 UI)


def log(*words):
    print("#", *words, flush=True)


class Run:
    """One corner's run folder and settings, from signoff's environment."""

    def __init__(self):
        env = os.environ
        self.corner = env.get("SIGNOFF_CORNER", "tt")
        self.dir = Path(env.get("SIGNOFF_DIR", ROOT / "build" / "loop" / self.corner)).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env.get("SIGNOFF_VDD", "1.8"))
        self.header = env.get("SIGNOFF_HEADER", "")
        self.netlist = env.get("SIGNOFF_NETLIST", "")
        self.costs = []

    def folder(self, name):
        d = self.dir / name
        d.mkdir(parents=True, exist_ok=True)
        return d


# ---------------------------------------------------------------------------
# Running decks

def run_deck(run, name, deck, inc_name, inc_text, low=False):
    """Write the run's parameter file into its own folder, run the deck file
    from benches/ there (one thread), fail on any ngspice error, and record
    the run's cost. low: at a lower CPU priority (nice 10), for the runs that
    are not on the bench's longest path (S is), so that on a shared machine S
    keeps its core."""
    d = run.folder(name)
    (d / inc_name).write_text(inc_text)
    logf = d / "ngspice.log"
    t0 = time.time()
    with open(logf, "w") as out:
        done = subprocess.run((["nice", "-n", "10"] if low else []) + ["ngspice", "-b", str(BENCHES / deck)],
                              cwd=d, stdout=out, stderr=subprocess.STDOUT)
    minutes = (time.time() - t0) / 60
    text = logf.read_text(errors="replace")
    stopped = "condition met" in text
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)^\s*error|fatal|could not find a valid modelname|timestep too small"
                        r"|^\s*simulation interrupted", line)
           and not (stopped and "interrupted" in line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice run {name} failed (exit {done.returncode}): {bad[:3]}; see {logf}")
    xs = [line for line in text.splitlines() if line.startswith("XCHECK")]
    if xs:
        raise SystemExit(f"run {name}: a logic input was x or z after the first REF edge: {xs[0]}")
    pts = re.findall(r"(?m)^\s*Transient timepoints\s*=\s*([0-9]+)", text)
    its = re.findall(r"(?m)^\s*Transient iterations\s*=\s*([0-9]+)", text)
    end = re.findall(r"(?m)^run_end_s = ([-+0-9.eE]+)", text)
    cost = {"name": name, "minutes": minutes, "start": (t0 - T_BENCH) / 60}
    if pts and its:
        cost["points"], cost["iterations"] = int(pts[-1]), int(its[-1])
    run.costs.append(cost)
    return d, text


def print_costs(run):
    """Each run's minutes, its start from the bench's, time points a
    nanosecond and Newton iterations a point (F2), as figures."""
    for c in run.costs:
        key = re.sub(r"\W", "_", c["name"])
        print(f"cost_{key}_minutes = {c['minutes']:.2f}")
        print(f"cost_{key}_start_minutes = {c['start']:.2f}")
        if "points" in c and c.get("t_ns"):
            print(f"cost_{key}_points_per_ns = {c['points'] / c['t_ns']:.1f}")
            print(f"cost_{key}_iterations_per_point = {c['iterations'] / max(1, c['points']):.2f}")


def olmeas(*args):
    done = subprocess.run([str(OLMEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"olmeas {' '.join(map(str, args[:2]))} failed: {done.stderr.strip()}")
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", done.stdout)}


def rising_edges(path, vec, thr):
    m = subprocess.run([str(OLMEAS), "edges", str(path), vec, "--thr", str(thr)], capture_output=True, text=True)
    if m.returncode != 0:
        raise SystemExit(f"olmeas edges failed: {m.stderr.strip()}")
    return [float(x) for x in re.findall(r"(?m)^edge = ([-+0-9.eE]+)", m.stdout)]


def sampled(path, vec, times):
    m = subprocess.run([str(OLMEAS), "sample", str(path), vec, *map(str, times)], capture_output=True, text=True)
    if m.returncode != 0:
        raise SystemExit(f"olmeas sample failed: {m.stderr.strip()}")
    vals = [float(x) for x in re.findall(r"(?m)^value = ([-+0-9.eE]+)", m.stdout)]
    if len(vals) != len(times):
        raise SystemExit("olmeas sample gave too few values")
    return vals


def fixed(n):
    """N as unsigned 5.20 fixed point."""
    return int(round(n * (1 << FRAC_BITS)))


def wrap(x):
    return (x + 0.5) % 1.0 - 0.5


def tdc_taps():
    """N, from the TDC subcircuit's q ports."""
    text = (ROOT / "spice" / "tdc.spice").read_text()
    head = re.search(r"(?ms)^\.subckt tdc (.*?)^(?!\+)", text)
    return len(re.findall(r"\bq\d+\b", head[1]))


def compile_cosim(run, name, defines, params):
    """Icarus image of loop_top + olispan_ctrl for d_cosim."""
    vvp = run.folder(name) / "logic.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + \
        sorted(str(p) for p in (BENCHES / "cosim").glob("*.sv"))
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_top"]
    cmd += [f"-D{d}" for d in defines]
    cmd += [f"-Ploop_top.{k}={v}" for k, v in params.items()]
    done = subprocess.run(cmd + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()}")
    return vvp


# ---------------------------------------------------------------------------
# Parameter files

def kit_cells(run):
    """The kit cells the decks use (sky130_fd_sc_hd__buf_2, transistors),
    copied from the kit's SPICE into the run folder: the whole library takes
    ngspice much longer to read."""
    path = run.dir / "kit_cells.spice"
    if not path.exists():
        text = Path(KIT_CELLS).read_text()
        m = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends\b", text)
        if not m:
            raise SystemExit(f"sky130_fd_sc_hd__buf_2 not found in {KIT_CELLS}")
        path.write_text(f"* copied by benches/loop.py from {KIT_CELLS}\n{m[0]}\n")
    return path


def corner_head(run, analog_top=False):
    lines = [f".include {run.header}", f".include {run.netlist}", f".include {kit_cells(run)}"]
    if analog_top:
        lines.append(f".include {ROOT / 'spice' / 'olispan_analog.spice'}")
    lines.append(f".param vdd={run.vdd}")
    lines.append(f".csparam vdd_c={run.vdd}")
    return "\n".join(lines) + "\n"


def bridge_models(vdd, resets=None):
    """XSPICE bridges (their delays set: the default is 1 ns, known here);
    d2a_<pin> holds the logic's reset value of that pin before its first
    event, so the blocks start from the preset codes."""
    out = [f".model a2d adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
           f".model d2a dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
           f".model d2a_r0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12)",
           f".model d2a_r1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=50e-12 t_fall=50e-12)"]
    for pin, bit in (resets or {}).items():
        out.append(f".model d2a_{pin} dac_bridge(out_low=0 out_high={vdd} out_undef={vdd * bit}"
                   " t_rise=50e-12 t_fall=50e-12)")
    return "\n".join(out) + "\n"


IN_PORTS = ["ref_d", "dco_d", "ckr_d", "div_d", "pclk_d", "rstn_d", "nstep_d"]
OUT_BITS = (["en", "hdr1", "hdr0"] + [f"band{i}" for i in (3, 2, 1, 0)] + [f"fine{i}" for i in range(7, -1, -1)]
            + ["dith1", "dith0"] + [f"mod{i}" for i in (4, 3, 2, 1, 0)] + ["lock", "lol", "ckr_o", "div_o", "closed", "settled"])


def logic_block(vvp, ntap, tdc_line, q_source):
    """The TDC (or nothing), its bridges and the co-simulated logic. The word
    crosses in four 32-bit ports, most significant first; bits at or above N
    read a tied-low node (F1)."""
    if ntap > 32 * TDC_WORD_PORTS:
        raise SystemExit(f"the TDC has {ntap} taps: more than the logic's {32 * TDC_WORD_PORTS}-bit word ports")
    q = [f"q{i}" for i in range(ntap)]
    word = [f"q{b}_d" if b < ntap else "zero_d" for b in range(32 * TDC_WORD_PORTS - 1, -1, -1)]
    lines = [tdc_line,
             "vzero zero 0 0",
             "azero [zero] [zero_d] a2d"]
    if q_source:
        lines.append(f"aq [{' '.join(q)}] [{' '.join(n + '_d' for n in q)}] a2d")
    lines += [f'.model vlog d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY:.0e}',
              f"acosim [{' '.join(IN_PORTS + word)}] [{' '.join(b + '_d' for b in OUT_BITS)}] vlog"]
    return "\n".join(lines) + "\n"


def reset_bits(hdr, band, ftune, n):
    """The logic's outputs in reset with these presets (rtl/olispan_ctrl.sv):
    en high, the header and band codes, fine = ~ftune, dither off, mod = int(N)."""
    bits = {}
    for prefix, value, width in (("hdr", hdr, 2), ("band", band, 4), ("fine", 255 - ftune, 8), ("mod", int(n), 5)):
        for i in range(width):
            bits[f"{prefix}{i}"] = (value >> i) & 1
    return bits


def top_instance(ntap):
    q = " ".join(f"q{i}" for i in range(ntap))
    return ("xtop ref_in en hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
            f" dith0 dith1 mod0 mod1 mod2 mod3 mod4 clk_out ckr div {q} vdda 0 olispan_analog")


# ---------------------------------------------------------------------------
# Fits: the transistor DCO as the loop loads it

def code_levels(vdd, hdr, band, fine):
    bits = {}
    for prefix, value, width in (("hdr", hdr, 2), ("band", band, 4), ("fine", fine, 8)):
        for i in range(width):
            bits[f"{prefix}{i}"] = (value >> i) & 1
    return bits


def code_sources(vdd, points, starts, node="{}_l", digits=4):
    """A source for each code pin, piecewise constant over the dwells
    (hdr, band, fine bits) that start at starts, with 50 ps steps."""
    pins = {}
    for h, b, f in points:
        for p, bit in code_levels(vdd, h, b, f).items():
            pins.setdefault(p, []).append(bit)
    lines = []
    for p, bits in pins.items():
        pwl = [f"0 {vdd * bits[0]}"]
        for k in range(1, len(points)):
            if bits[k] != bits[k - 1]:
                tk = starts[k]
                pwl.append(f"{tk - 50e-12:.{digits}e} {vdd * bits[k - 1]} {tk:.{digits}e} {vdd * bits[k]}")
        lines.append(f"v{p} {node.format(p)} 0 pwl({' '.join(pwl)})")
    return lines


def fit_points(run, name, points, ntap, t_stop=None, start=FIT_START, low=False, ic=None):
    """Run the DCO at each (hdr, band, fine bits) point for one dwell, from the
    operating point of the first (with the bias and the ring's supply at ic,
    where given: read_bias of an earlier fit); return the frequency over the
    end of each dwell (Hz) and the run's folder."""
    t_stop = t_stop or start + FIT_DWELL * len(points)
    lines = [corner_head(run),
             bridge_models(run.vdd),
             f".param c_tdc_in={C_TDC_IN}",
             f".csparam t_stop={t_stop}"]
    # the DCO's stop detect at its running state (run high, stp low): from a
    # free start the operating point at fast failed gmin and source stepping
    # and fell to ngspice's transient one, which ran for over 20 minutes
    # (note loop-op-stop-detect)
    det = f" v(xdco.run)={run.vdd:.4f} v(xdco.stp)=0"
    if ic:
        lines.append(f".ic v(vbp)={ic['vbp']:.5f} v(xbias.ya)={ic['ya']:.5f} v(xdco.vv)={ic['vv']:.5f}" + det)
    else:
        # the ring's supply near its running level, so that the ring's start
        # does not first drain vv and kick vbp through the header legs
        lines.append(f".ic v(xdco.vv)={0.75 * run.vdd:.4f}" + det)
    # code levels: piecewise constant with 50 ps steps (then the kit buffer's edge)
    lines += code_sources(run.vdd, points, [start + k * FIT_DWELL for k in range(len(points))])
    static = {"en_l": 1, "dith0_l": 0, "dith1_l": 0}
    static |= {f"mod{i}_l": (20 >> i) & 1 for i in range(5)}
    for node, bit in static.items():
        lines.append(f"v{node} {node} 0 {run.vdd * bit}")
    d, _ = run_deck(run, name, "loop_dco.sp", "fit.inc", "\n".join(lines) + "\n", low=low)
    freqs = []
    for k in range(len(points)):
        t_end = start + (k + 1) * FIT_DWELL if k < len(points) - 1 or t_stop is None else t_stop
        t_end = min(t_end, t_stop)
        m = olmeas("freq", d / "fit.txt", "v(dco)", "--from", t_end - FIT_READ, "--to", t_end,
                   "--thr", run.vdd / 2)
        if "freq_hz" not in m:
            raise SystemExit(f"fit {name}: no frequency at point {points[k]}")
        freqs.append(m["freq_hz"])
    return freqs, d


def read_bias(d):
    """The bias node, its mirror node and the ring's supply over the last
    12 ns of a fit deck (benches/loop_dco.sp prints them)."""
    text = (d / "ngspice.log").read_text(errors="replace")
    bias = {}
    for key in ("vbp", "vv", "ya"):
        m = re.findall(rf"(?m)^{key}_avg\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise SystemExit(f"the fit deck printed no {key}_avg: see {d / 'ngspice.log'}")
        bias[key] = float(m[-1])
    return bias


def fine_bits(ftune):
    return 255 - ftune


class Fits:
    """The corner's DCO tables, fitted once, shared by the runs."""

    def __init__(self, run, ntap):
        self.run, self.ntap = run, ntap
        self.band0 = {}        # header -> band 0 at mid fine
        self.bands = {}        # header -> 16 bands at mid fine
        self.fine = {}         # (header, band) -> [(ftune, Hz)]
        self.bias = {}         # (header, band) -> bias voltages at the end of its fine table

    def header(self, h):
        """Band 0 at mid fine at header code h, one deck from its own
        operating point (a header change kicks vbp, which then settles for
        about 0.1 us), fitted when the rule first asks for it."""
        if h not in self.band0:
            f, _ = fit_points(self.run, f"fit_header{h}", [(h, 0, 128)], self.ntap, start=FIT_START_HDR)
            self.band0[h] = f[0]
            log(f"fit ({self.run.corner}): band 0 at mid fine, header {h}: {f[0] / 1e6:.1f} MHz")
        return self.band0[h]

    def header_for(self, f_hz):
        """The slowest header whose band 0 at mid fine reaches f (the rule in
        the Olispan block interfaces, dco); the faster codes are fitted only
        when the slower ones fall short (the loop runs header 0)."""
        for h in range(4):
            if self.header(h) >= f_hz:
                return h
        raise SystemExit(f"no header reaches {f_hz / 1e6:.1f} MHz at band 0 (fit {self.band0})")

    def band_sweep(self, h):
        # four decks of four bands side by side: S waits for this table
        with ThreadPoolExecutor(4) as pool:
            parts = pool.map(lambda q: fit_points(self.run, f"fit_bands_h{h}_{q}",
                                                  [(h, b, 128) for b in range(4 * q, 4 * q + 4)],
                                                  self.ntap)[0], range(4))
            f = [x for part in parts for x in part]
        self.bands[h] = f
        log(f"fit ({self.run.corner}): header {h}, bands 0-15 at mid fine: "
            + ", ".join(f"{x / 1e6:.0f}" for x in f) + " MHz")

    def band_for(self, h, f_hz):
        return min(range(16), key=lambda b: abs(self.bands[h][b] - f_hz))

    def fine_table(self, h, b, low=False):
        words = [0, 64, 128, 192, 255]
        # from 160 ns, like the headers: its five dwells then span 160-260 ns,
        # about the time the loop closes (REF edge 11, ~250 ns)
        f, d = fit_points(self.run, f"fit_fine_h{h}_b{b}", [(h, b, fine_bits(w)) for w in words], self.ntap,
                          start=FIT_START_HDR, low=low)
        self.fine[h, b] = list(zip(words, f))
        self.bias[h, b] = read_bias(d)
        log(f"fit ({self.run.corner}): header {h}, band {b}, tuning words {words}: "
            + ", ".join(f"{x / 1e6:.2f}" for x in f) + " MHz")


def word_for(table, f_hz):
    """The tuning word nearest f_hz by the fitted table, and the slope there (Hz/LSB)."""
    for (c0, f0), (c1, f1) in zip(table, table[1:]):
        if min(f0, f1) - 1 <= f_hz <= max(f0, f1) + 1:
            k = (f1 - f0) / (c1 - c0)
            return int(round(min(255, max(0, c0 + (f_hz - f0) / k)))), k
    lo, hi = table[0], table[-1]
    raise SystemExit(f"{f_hz / 1e6:.2f} MHz lies outside the fine range {lo[1] / 1e6:.2f}-{hi[1] / 1e6:.2f} MHz")


def block_delays(run, ntap, f_div):
    """refbuf's delay (REF source to ref, loaded as in the loop) and the
    divider's (input to out), each measured once."""
    inc = corner_head(run) + f".param f_div={f_div} c_tdc_ref={C_TDC_REF}\n"
    d, text = run_deck(run, "delays", "loop_delays.sp", "run.inc", inc)
    m = re.search(r"(?m)^refdly_s = ([-+0-9.eE]+)\s*$", text)
    if not m or not 0 < float(m[1]) < 5e-9:
        raise SystemExit(f"refbuf delay not measured: see {d / 'ngspice.log'}")
    ref_dly = float(m[1])
    ins = rising_edges(d / "div.txt", "v(divin)", run.vdd / 2)
    outs = [t for t in rising_edges(d / "div.txt", "v(div)", run.vdd / 2) if t > 5e-9]
    if len(outs) < 2:
        raise SystemExit(f"divider delay not measured (out edges {len(outs)}): see {d}")
    dly = []
    for t in outs:
        before = [x for x in ins if x < t]
        if not before:
            raise SystemExit("divider delay: no input edge before out")
        dly.append(t - before[-1])
    div_dly = sum(dly) / len(dly)
    if not 0 < div_dly < 1 / f_div:
        raise SystemExit(f"divider delay {div_dly} out of range")
    periods = round((outs[1] - outs[0]) * f_div)
    if periods != 20:
        raise SystemExit(f"the divider counted {periods}, not 20, in the delay run")
    log(f"delays ({run.corner}): refbuf {ref_dly * 1e12:.1f} ps (REF source to ref, loaded as in the loop);"
        f" divider {div_dly * 1e12:.1f} ps (in to out at {f_div / 1e6:.1f} MHz)")
    return ref_dly, div_dly


# ---------------------------------------------------------------------------
# Lock phase and REF placement

def lock_phase(n, f_hz, d_eff):
    """Where the loop locks against the ideal timeline from REF edge 0 (UI,
    mod 1): the TDC reads the DCO's phase d_eff after each REF source edge j
    and the logic holds that reading at R_j + 1/2, R_j = frac((j - J_R) N)."""
    return (0.5 - n * J_R - f_hz * d_eff) % 1.0


def phase_mod1(edges, t):
    """The DCO's phase at t modulo one period, from its rising edges."""
    for a, b in zip(edges, edges[1:]):
        if a <= t < b:
            return (t - a) / (b - a)
    raise SystemExit(f"no DCO edges around {t * 1e9:.2f} ns")


def place_ref(edges_of, n, e_lock, e_start, j_at, t_lo, t_hi):
    """A REF source delay t_d in [t_lo, t_hi) (first edge's mid at t_d + 50 ps)
    such that the phase error at REF edge j_at is e_start from e_lock."""
    best = None
    for step in range(int((t_hi - t_lo) / 1e-12)):
        t0 = t_lo + step * 1e-12 + 50e-12
        tj = t0 + j_at * T_REF
        x = phase_mod1(edges_of, tj) - n * j_at
        err = abs(wrap(x - e_lock - e_start))
        if best is None or err < best[0]:
            best = (err, t0 - 50e-12)
        if err < 0.002:
            break
    if best[0] > 0.01:
        raise SystemExit(f"no REF delay places the start error (best {best[0]:.3f} UI off)")
    return best[1]


# ---------------------------------------------------------------------------
# The logic's trace

def ref_t0(text):
    """REF's first rising edge at the logic's input (s): the T deck's
    t_refdly (printed in its log) and half of the source's 100 ps edge."""
    return float(re.findall(r"(?m)^t_refdly_s = ([-+0-9.eE]+)", text)[-1]) + 50e-12


def read_trace(path, t0=None, name=None):
    """Lines of benches/cosim/loop_top.sv's trace: a dict a ckr edge. With t0
    (REF's first rising edge at the logic's input, s), each row's nref is the
    count of REF edges up to that ckr edge by time, t0 + k*T_REF: the bench's
    counter in loop_top (nref_logic) counts REF's edges as d_cosim delivers
    them, and d_cosim dropped input events behind an output that cut a time
    step short, so that counter fell behind (note loop-trace-ref-count;
    COSIM_DELAY now keeps d_cosim from cutting steps, note
    loop-cosim-dropped-clock). The logic itself never reads REF; the number
    of rows whose two counts differ is logged for run name and kept as
    rows[0]["nref_missed"]."""
    keys = ["t_ps", "nref", "eps", "eps_ok", "per", "per_ok", "g", "g_ok", "r", "phi", "phi_ok",
            "ftune", "loop_on", "lock"]
    rows = []
    for line in Path(path).read_text().splitlines():
        v = line.split()
        if len(v) == len(keys) and v[1] == "0" and all(re.fullmatch(r"-?\d+|x+|z+", x) for x in v):
            # a ckr edge before REF's first edge: the logic may still be in
            # reset, its state unknown (x); after that edge any x fails
            if not all(re.fullmatch(r"-?\d+", x) for x in v):
                continue
        if len(v) != len(keys) or not all(re.fullmatch(r"-?\d+", x) for x in v):
            raise SystemExit(f"unparsed line in the logic's trace {path}: {line!r}")
        rows.append(dict(zip(keys, map(int, v))))
    if not rows:
        raise SystemExit(f"the logic's trace {path} is empty")
    # one row a ckr edge: a gap of two periods is an edge the logic missed
    for a, b in zip(rows, rows[1:]):
        if (b["t_ps"] - a["t_ps"]) * 1e-12 > 1.5 * T_REF:
            raise SystemExit(f"the logic saw no ckr edge between {a['t_ps'] / 1e3:.3f} and {b['t_ps'] / 1e3:.3f} ns"
                             f" ({path}; note loop-cosim-dropped-clock)")
    missed = 0
    if t0 is not None:
        for r in rows:
            r["nref_logic"] = r["nref"]
            t = r["t_ps"] * 1e-12
            r["nref"] = 0 if t < t0 else int(math.floor((t - t0) / T_REF + 1e-6)) + 1
            missed += r["nref"] != r["nref_logic"]
    rows[0]["nref_missed"] = missed
    if missed and name:
        log(f"run {name}: {missed} trace rows where the bench's REF counter fell behind REF's edges"
            " (indexed by time instead; note loop-trace-ref-count)")
    return rows


def trace_checks(rows, name, n, until_j=None, j_expect=J_CLOSE):
    """The REF edge whose reading first closes the loop, and a check that R
    pairs with REF edges as J_R says. The trace line at the ckr edge after REF
    edge j+1 (nref = j + 2) shows the word of REF edge j, the R subtracted from
    it, and the loop state that word met."""
    closed = [r for r in rows if r["loop_on"] == 1]
    if not closed:
        raise SystemExit(f"run {name}: the loop never closed (g never measured; see the trace)")
    j_close = closed[0]["nref"] - 2
    frac = fixed(n) & ((1 << FRAC_BITS) - 1)
    for r in rows:
        j = r["nref"] - 2
        if until_j is not None and j >= until_j:
            continue    # run F: N changes at the step
        if j >= J_R + 1 and r["r"] != ((j - J_R) * frac) % (1 << FRAC_BITS):
            raise SystemExit(f"run {name}: R = {r['r']} at REF edge {j}, not the value J_R = {J_R} predicts"
                             " (the logic's reset timing moved)")
    if j_close != j_expect:
        raise SystemExit(f"run {name}: the loop closed on REF edge {j_close}, not {j_expect} as placed")
    return j_close


# ---------------------------------------------------------------------------
# Run S and F (behavioural DCO and divider)

def settle_inc(run, vvp, ntap, table, t_refdly, t_reset, t_step, t_cap, run_s):
    codes = " ".join(f"{c}" for c, _ in table)
    freqs = " ".join(f"{f:.6e}" for _, f in table)
    q = " ".join(f"q{i}" for i in range(ntap))
    return (corner_head(run) + bridge_models(run.vdd)
            + f".param t_refdly={t_refdly:.6e} t_reset={t_reset:.6e} t_step={t_step:.6e}\n"
            + f".csparam t_cap={t_cap:.6e}\n.csparam t_min={S_MIN_END:.6e}\n.csparam run_s={run_s}\n"
            + f".model dcob d_osc(cntl_array=[{codes}] freq_array=[{freqs}] duty_cycle=0.5 init_phase=0"
            " rise_delay=1e-13 fall_delay=1e-13)\n"
            + f".model d2a_dco dac_bridge(out_low=0 out_high={run.vdd} t_rise=45e-12 t_fall=45e-12)\n"
            + logic_block(vvp, ntap, f"xtdc ref dco en {q} vdda 0 tdc", True)
            + "ackr [ckr zero] [ckr_d div_d] a2d\n")


def dosc_edges(f_hz, t_end):
    """d_osc's rising edges from t = 0 at a constant frequency: the first half
    period low (init_phase 0), so rising edges at (m + 1/2)/f."""
    return [(m + 0.5) / f_hz for m in range(int(t_end * f_hz) + 2)]


def prep_s(run, fits, ntap, ref_dly, div_dly, mode):
    """Run S (mode "S") or F (mode "F") at N = 19.875 from the fitted lock word."""
    f_lock = N_S * F_REF
    h = fits.header_for(N_F * F_REF if mode == "F" else f_lock)
    b = fits.band_for(h, f_lock)
    table = fits.fine[h, b]
    word, k_hz = word_for(table, f_lock)
    # the d_osc table's frequency at the preset word (linear between points)
    f_pre = next(f0 + (f1 - f0) * (word - c0) / (c1 - c0)
                 for (c0, f0), (c1, f1) in zip(table, table[1:]) if c0 <= word <= c1)
    kinv = int(round(F_REF / abs(k_hz) * 256))
    name = "s" if mode == "S" else "f"
    vvp = compile_cosim(run, name, ["BEH_DIV"], {
        "TDC_N": ntap, "N_RESET": fixed(N_S), "STEP_DATA": fixed(N_F), "FTUNE_RESET": word,
        "BAND_RESET": b, "HDR_RESET": h, "KINV_RESET": kinv, "DIV_TCQ_NS": f"{div_dly * 1e9:.4f}"})
    d_eff = ref_dly + T_TDC_CK.get(run.corner, T_TDC_CK['tt']) - T_TDC_HEAD.get(run.corner, T_TDC_HEAD['tt'])
    e_lock = lock_phase(N_S, f_lock, d_eff)
    e_start = S_START_UI if mode == "S" else 0.0
    edges = dosc_edges(f_pre, 2 * (J_CLOSE + 2) * T_REF)
    t_refdly = place_ref(edges, N_S, e_lock, e_start, J_CLOSE, 5e-9, 25e-9)
    t0 = t_refdly + 50e-12
    t_reset = t0 + RESET_AFTER_REF
    t_close = t0 + J_CLOSE * T_REF
    if mode == "S":
        t_step, t_cap = 1.0, S_CAP
    else:
        t_step = t_close + F_STEP_AFTER
        t_cap = t_step + F_TAIL + 2 * T_REF
    log(f"run {name} ({run.corner}): header {h}, band {b}, lock word {word} ({k_hz / 1e6:.3f} MHz/LSB,"
        f" {f_pre / 1e6:.3f} MHz), Kdco-hat for the logic {kinv / 256:.2f} LSB/UI; lock phase estimate"
        f" {e_lock:.3f} UI; REF placed for {e_start:+.2f} UI at REF edge {J_CLOSE}")
    inc = settle_inc(run, vvp, ntap, table, t_refdly, t_reset, t_step, t_cap, 1 if mode == "S" else 0)
    return {"name": name, "mode": mode, "deck": "loop_settle.sp", "inc": inc, "t0": t0, "t_reset": t_reset,
            "t_step": t_step, "e_lock": e_lock, "t_cap": t_cap}


def measure_s(run, prep, d, text):
    """settle_us and freq_err_ppm from DCO edges against the ideal timeline;
    the start error against the run's own final phase."""
    rows = read_trace(d / "trace.txt", prep["t0"], "S")
    j_close = trace_checks(rows, "S", N_S)
    t_end = float(re.findall(r"(?m)^run_end_s = ([-+0-9.eE]+)", text)[-1])
    settled = re.findall(r"(?m)^settled_s = ([-+0-9.eE]+)", text)
    m = olmeas("phase", d / "wave.txt", "v(dco)", "--n", N_S, "--fref", F_REF, "--t0", prep["t0"],
               "--from", prep["t_reset"], "--to", t_end, "--window", LOCK_WINDOW_UI, "--hold", HOLD_S * 1e6,
               "--thr", run.vdd / 2, "--dump", d / "phase.txt")
    seq = read_phase_dump(d / "phase.txt")
    final = m["final_ui"]
    t_close = prep["t0"] + j_close * T_REF
    e_close = next(e for t, e in seq if abs(t + prep["t0"] - t_close) < 1e-12 or t + prep["t0"] > t_close)
    init_err = wrap(e_close - final)
    log(f"run S ({run.corner}): behavioural DCO and divider fitted at this corner; refbuf, TDC and retime as"
        " transistors (schematic); logic co-simulated; N = 19.875, from the fitted lock word")
    log(f"run S: loop closed on REF edge {j_close} ({t_close * 1e6:.3f} us) {init_err:+.3f} UI from the final"
        f" phase; lock window +-{LOCK_WINDOW_UI:.4f} UI; the bench's end rule (16 cycles within 1/8 UI) held from "
        + (f"{float(settled[0]) * 1e6:.3f} us" if settled else "no time (never)")
        + f"; run ended at {t_end * 1e6:.3f} us; the estimate of the lock phase was"
        f" {wrap(prep['e_lock'] - final):+.3f} UI off")
    write_cycles(d, rows, seq, prep["t0"], final)
    if abs(init_err) < 0.25:
        raise SystemExit(f"run S started only {init_err:+.3f} UI from its lock phase (needs >= 1/4 UI)")
    print(f"s_init_err_ui = {abs(init_err):.4f}")
    if settled:
        print(f"s_end_rule_us = {float(settled[0]) * 1e6:.4f}")
    print(f"freq_err_ppm = {abs(m['freq_err_ppm']):.3f}")
    if "settle_us" not in m:
        raise SystemExit("run S did not settle")
    print(f"settle_us = {m['settle_abs_us'] - prep['t_reset'] * 1e6:.4f}")


def read_phase_dump(path):
    seq = []
    for line in Path(path).read_text().splitlines():
        v = line.split()
        if v and re.fullmatch(r"[-+0-9.eE]+", v[0]):
            seq.append((float(v[0]), float(v[1])))
    if not seq:
        raise SystemExit(f"empty phase dump {path}")
    return seq


def write_cycles(d, rows, seq, t0, final):
    """What the logic saw and computed each reference cycle beside what the
    DCO's edges say (cycles.txt in the run folder): REF edge, phase error from
    edges against the final phase (UI), the logic's eps, per, g*eps, R, phi_e
    (UI), ftune, loop on, lock."""
    err = {round(t / T_REF): e for t, e in seq}
    out = ["# j  err_edges_ui  eps  per  g_eps_ui  R_ui  phi_e_ui  ftune  loop_on  lock"]
    for r in rows:
        j = r["nref"] - 2
        e = err.get(j)
        ge = r["g"] * r["eps"] / (1 << FRAC_BITS) % 1.0
        phi = (r["phi"] - (1 << 20) if r["phi"] >= 1 << 19 else r["phi"]) / (1 << FRAC_BITS)
        out.append(f"{j:4d} {'%+.4f' % wrap(e - final) if e is not None else '   -   '} {r['eps']:4d} {r['per']:4d}"
                   f" {ge:.4f} {r['r'] / (1 << FRAC_BITS):.4f} {phi:+.4f} {r['ftune']:4d} {r['loop_on']} {r['lock']}")
    (d / "cycles.txt").write_text("\n".join(out) + "\n")


def measure_f(run, prep, d, text):
    """Run F: the transistor side of agree_freq (its model side comes with the
    model): the phase error from DCO edges each reference cycle from the step
    until 1.5 us after it, against the ideal timeline of the moduli the logic
    applied. The logic takes the new N a few reference cycles after the APB
    write; the trace's R (R at REF edge j + J_R is the ideal fractional phase
    at REF edge j) gives the ideal timeline across the change, so the latency
    of the register write is not counted as phase error."""
    rows = read_trace(d / "trace.txt", prep["t0"], "F")
    t0, ts = prep["t0"], prep["t_step"]
    j_step = math.ceil((ts - t0) / T_REF)
    trace_checks(rows, "F", N_S, until_j=j_step)
    edges = rising_edges(d / "wave.txt", "v(dco)", run.vdd / 2)
    r_of = {r["nref"] - 2: r["r"] / (1 << FRAC_BITS) for r in rows}
    # the first REF edge whose interval ran the new N (R's increment changed)
    frac_s = N_S % 1.0
    j_new = next((j for j in sorted(r_of) if j - J_R >= j_step - 5 and j - 1 in r_of
                  and abs(wrap(r_of[j] - r_of[j - 1] - frac_s)) > 1e-6), None)
    if j_new is None:
        raise SystemExit("run F: the logic never applied the new N (R's increment never changed)")
    j_new -= J_R
    out = [f"# t_step_s = {ts:.9e}",
           f"# the logic applied N = {N_F} from REF edge {j_new} ({(t0 + j_new * T_REF - ts) * 1e9:.1f} ns after the write)",
           "# t_from_step_s  err_ui (DCO edges against the ideal timeline of the moduli the logic applied)"]
    phases = []
    ideal = None
    for j in range(j_step - 5, j_step + int(F_TAIL / T_REF) + 1):
        if j + J_R not in r_of or j + J_R - 1 not in r_of:
            break
        inc = math.floor(N_S) + (r_of[j + J_R] - r_of[j + J_R - 1]) % 1.0
        ideal = 0.0 if ideal is None else ideal + inc
        tj = t0 + j * T_REF
        phases.append((tj - ts, dco_phase(edges, tj) - ideal))
    if len(phases) < 10:
        raise SystemExit("run F: too few cycles after the step")
    pre = [e for t, e in phases if t < 0]
    ref = sum(pre) / len(pre)
    peak = 0.0
    for t, e in phases:
        out.append(f"{t:.6e} {e - ref:+.5f}")
        if t >= 0:
            peak = max(peak, abs(e - ref))
    (d / "fstep_phase.txt").write_text("\n".join(out) + "\n")
    log(f"run F ({run.corner}): N 19.875 -> 19.9375 written at {ts * 1e6:.3f} us, applied from REF edge"
        f" {j_new}; peak phase error {peak:.3f} UI; behavioural DCO and divider fitted at this corner,"
        " refbuf/TDC/retime transistors (schematic)")
    print(f"fstep_peak_ui = {peak:.4f}")


def dco_phase(edges, t):
    """DCO phase in UI at t, from rising edges (edge 0 at phase 0)."""
    for i in range(len(edges) - 1):
        if edges[i] <= t < edges[i + 1]:
            return i + (t - edges[i]) / (edges[i + 1] - edges[i])
    raise SystemExit(f"no DCO edges around {t}")


# ---------------------------------------------------------------------------
# Runs T1 and T2 (every block as transistors)

def t_inc(run, vvp, ntap, hdr, band, word, n, place, bias, j_late_max=J_CLOSE + J_LATE, n_cycles=T_CYCLES):
    """The T deck's parameter file. bias: the bias node, its mirror node and
    the ring's supply at their running values (fit deck), the deck's start."""
    resets = reset_bits(hdr, band, word, n) | {"en": 1, "dith0": 0, "dith1": 0}
    # each pin's bridge reads the logic's bit ORed with its reset value until
    # 0.5 ns (loop_t.sp's hold_d): the operating point in the logic's reset state
    pres = ".model dor d_or(rise_delay=1e-12 fall_delay=1e-12)\n" + "".join(
        f"aor_{p} [{p}_d {'hold_d' if bit else 'zero_d'}] {p}_q dor\n" for p, bit in sorted(resets.items()))
    # the DCO's stop detect at its running state, as in the fit decks
    ic = f".ic v(xtop.xdco.run)={run.vdd:.4f} v(xtop.xdco.stp)=0\n"
    if bias:
        ic = (f".ic v(xtop.vbp)={bias['vbp']:.5f} v(xtop.xbias.ya)={bias['ya']:.5f}"
              f" v(xtop.xdco.vv)={bias['vv']:.5f} v(xtop.xdco.run)={run.vdd:.4f} v(xtop.xdco.stp)=0\n")
    return (corner_head(run, analog_top=True) + bridge_models(run.vdd) + pres
            + f".csparam t_pause={T_PAUSE:.6e}\n.csparam t_max={TMAX_T:.3e}\n"
            + f".csparam t_ref_fit={place['t_ref_fit']:.6e}\n.csparam e_fit={place['e_fit']:.9e}\n"
            + f".csparam f_fit={place['f_fit']:.9e}\n"
            + f".csparam j_late_max={j_late_max}\n.csparam n_cycles={n_cycles}\n"
            + ic
            + "vzd dcoz 0 0\nadz [dcoz] [dco_d] a2d\n"
            + logic_block(vvp, ntap, top_instance(ntap), True)
            + "ack [ckr div] [ckr_d div_d] a2d\n")


def open_loop(run, d, text, n, j_c=None):
    """A T run's open-loop part, up to the REF edge j_c whose word first meets
    the closed loop (the first with g measured, where j_c is not given): REF
    edge 0's time t0, the logic's trace by REF edge, the DCO's rising edges,
    its frequency over the three cycles before j_c, and the lock phase that
    the TDC's readings locate there: the DCO's phase at each REF source edge
    against the reading g*eps, over the T_CAL open-loop cycles with a valid
    word (offs, their mean c, e_lock)."""
    t0 = ref_t0(text)
    rows = read_trace(d / "trace.txt", t0)
    by_j = {r["nref"] - 2: r for r in rows}
    if j_c is None:
        j_c = next((j for j in sorted(by_j) if by_j[j]["g_ok"]), None)
        if j_c is None or j_c > J_CLOSE + J_LATE:
            raise SystemExit(f"run {d.name}: g is not measured by REF edge {J_CLOSE + J_LATE}")
    g = by_j[j_c]["g"] / (1 << FRAC_BITS)
    edges = rising_edges(d / "wave.txt", "v(xtop.dco)", run.vdd / 2)
    t_c = t0 + j_c * T_REF
    win = [e for e in edges if t_c - 3 * T_REF <= e <= t_c]
    f_open = (len(win) - 1) / (win[-1] - win[0])
    offs = [wrap(phase_mod1(edges, t0 + j * T_REF) - g * by_j[j]["eps"])
            for j in range(j_c - T_CAL, j_c) if j in by_j and by_j[j]["eps_ok"]]
    if len(offs) < 3:
        raise SystemExit(f"run {d.name}: too few open-loop TDC words ({len(offs)}) to locate the lock phase")
    c = offs[0] + sum(wrap(o - offs[0]) for o in offs) / len(offs)
    return {"t0": t0, "rows": rows, "by_j": by_j, "j_c": j_c, "g": g, "edges": edges, "t_c": t_c, "win": win,
            "f_open": f_open, "offs": offs, "c": c, "e_lock": (0.5 - n * J_R + c) % 1.0}


def probe_t(run, d, text, n):
    """What a T run's open-loop part shows at the REF edge whose word closes
    the loop (J_CLOSE, or a few later where the TDC's span holds no whole
    period in some cycles, as for T1 at fast): that edge, the DCO's
    frequency over the three cycles before it, and the phase error there
    against the lock phase that the TDC's readings locate."""
    o = open_loop(run, d, text, n)
    e_now = wrap(phase_mod1(o["edges"], o["t_c"]) - (n * o["j_c"]) % 1.0 - o["e_lock"])
    return o["f_open"], e_now, o["j_c"]


def prep_t(run, fits, ntap, ref_dly, name, n, e_start):
    """A ten-cycle transistor run's start. The preset word is read from the
    loaded DCO at the time the loop closes (fit deck), with the bias and the
    ring's supply there, from which the T deck starts (.ic: the
    specification's preset codes and voltages); REF is placed for the start
    error from that deck's edges (shifted in the run by the ring's own
    start, loop_t.sp)."""
    f = n * F_REF
    h = fits.header_for(f)
    b = fits.band_for(h, f)
    word, k_hz = word_for(fits.fine[h, b], f)
    t_close_est = T_REF_LO + 10e-9 + J_CLOSE * T_REF
    f_pre = None
    for attempt in (1, 2):
        tag = f"{name}_preset" + ("" if attempt == 1 else "2")
        # from the fine table's bias voltages (.ic): the deck runs settled from
        # its start, as the T deck does from this deck's (note loop-t-bias-settle)
        _, dz = fit_points(run, tag, [(h, b, fine_bits(word))], ntap, t_stop=t_close_est + 2 * T_REF, low=True,
                           ic=fits.bias[h, b])
        f_pre = olmeas("freq", dz / "fit.txt", "v(dco)", "--from", t_close_est - 3 * T_REF,
                       "--to", t_close_est, "--thr", run.vdd / 2)["freq_hz"]
        if abs(f_pre - f) <= 0.5 * abs(k_hz) or attempt == 2:
            break
        word2 = int(round(min(255, max(0, word + (f - f_pre) / k_hz))))
        log(f"run {name} ({run.corner}): word {word} reads {f_pre / 1e6:.3f} MHz at the closing time;"
            f" word {word2} by the fine slope")
        word = word2
    bias = read_bias(dz)
    edges = rising_edges(dz / "fit.txt", "v(dco)", run.vdd / 2)
    e_lock = lock_phase(n, f, ref_dly + T_TDC_CK.get(run.corner, T_TDC_CK['tt'])
                        - T_TDC_HEAD.get(run.corner, T_TDC_HEAD['tt']))
    t_ref_fit = place_ref(edges, n, e_lock, e_start, J_CLOSE, T_REF_LO, T_REF_LO + T_REF - 1.5e-9)
    before = [e for e in edges if e < T_PAUSE]
    log(f"run {name} ({run.corner}): preset word {word} ({f_pre / 1e6:.3f} MHz at the closing time), bias"
        f" {bias['vbp']:.4f} V, its mirror {bias['ya']:.4f} V, ring supply {bias['vv']:.4f} V (fit deck)")
    return {"name": name, "n": n, "h": h, "b": b, "word": word, "k_hz": k_hz, "e_start": e_start,
            "kinv": int(round(F_REF / abs(k_hz) * 256)), "bias": bias,
            "place": {"t_ref_fit": t_ref_fit, "e_fit": before[-1], "f_fit": f_pre}}


def run_t(run, st, ntap):
    """The T run, up to twice. Its open-loop part, up to the closing edge, is
    deterministic (same deck, word, REF and start; the logic's outputs
    differ only once the loop closes), so it serves as its own probe: a run
    whose open-loop DCO or start error lies outside the bounds is run once
    more with the word moved by the fine slope and REF moved for the start
    error (with the phase the word change adds by the closing edge). The
    second run stands whatever its start; the run's own checks judge it."""
    name, n, e_start = st["name"], st["n"], st["e_start"]
    f = n * F_REF
    word, place, k_hz = st["word"], st["place"], st["k_hz"]
    t_c_rel = (T_REF_LO + 10e-9 + J_CLOSE * T_REF) - T_PAUSE
    for k in (1, 2):
        tag = name if k == 1 else f"{name}_again"
        vvp = compile_cosim(run, tag, [], {"TDC_N": ntap, "N_RESET": fixed(n), "FTUNE_RESET": word,
                                          "BAND_RESET": st["b"], "HDR_RESET": st["h"], "KINV_RESET": st["kinv"],
                                          "LOOP_EN_RESET": 1})
        inc = t_inc(run, vvp, ntap, st["h"], st["b"], word, n, place, st["bias"])
        d, text = run_deck(run, tag, "loop_t.sp", "run.inc", inc, low=True)
        f_open, e_now, j_c = probe_t(run, d, text, n)
        ok_f = abs(f_open - f) <= PROBE_F_HZ
        ok_e = (e_now > 0) == (e_start > 0) and PROBE_E_UI[0] <= abs(e_now) <= PROBE_E_UI[1]
        log(f"run {name} ({run.corner}): try {k}, header {st['h']}, band {st['b']}, preset word {word}:"
            f" open loop {f_open / 1e6:.3f} MHz ({(f_open - f) / 1e6:+.3f} MHz from N f_ref), phase error"
            f" {e_now:+.3f} UI at REF edge {j_c}" + ("" if ok_f and ok_e else ": outside the bounds"))
        if (ok_f and ok_e) or k == 2:
            break
        word2 = word
        if not ok_f:
            word2 = int(round(min(255, max(0, word + (f - f_open) / k_hz))))
        e_next = e_now + (word2 - word) * k_hz * (t_c_rel + (j_c - J_CLOSE) * T_REF)
        dt = wrap(e_start - e_next) / f_open
        place = dict(place, t_ref_fit=place["t_ref_fit"] + dt)
        log(f"run {name} ({run.corner}): again with word {word2}, REF moved {dt * 1e12:+.0f} ps")
        word = word2
    tr = re.findall(r"(?m)^j_closed = ([-+0-9.eE]+)", text)
    if not tr or round(float(tr[-1])) != j_c:
        raise SystemExit(f"run {tag}: the deck ended its run from REF edge {tr[-1] if tr else 'none'},"
                         f" the trace closes on {j_c}")
    t0 = ref_t0(text)
    for c in run.costs:
        if c["name"] == tag:
            c["t_ns"] = (t0 + (j_c + T_CYCLES + 2.2) * T_REF) * 1e9
    prep = {"name": name, "n": n, "word": word, "k_hz": k_hz, "e_start": e_start, "j_close": j_c}
    return prep, d, text


def measure_t(run, prep, d, text):
    """count errors over the run; sign errors over the ten cycles after the
    loop closes; power (T2). The phase error of each cycle is from DCO edges
    against the lock phase, located from the open-loop cycles: the DCO's
    phase at each REF source edge against the TDC's reading g*eps then, which
    must agree within two taps from cycle to cycle."""
    name, n = prep["name"], prep["n"]
    j_close = trace_checks(read_trace(d / "trace.txt", ref_t0(text), name), name, n, j_expect=prep["j_close"])
    o = open_loop(run, d, text, n, j_close)
    t0, by_j, edges, t_c, win, f_open = o["t0"], o["by_j"], o["edges"], o["t_c"], o["win"], o["f_open"]
    t_reset = t0 + RESET_AFTER_REF
    wave = d / "wave.txt"
    # open-loop check (F7): the DCO within 0.5 MHz of N f_ref before the loop closes
    log(f"run {name} ({run.corner}): open loop before closing {f_open / 1e6:.3f} MHz"
        f" ({(f_open - n * F_REF) / 1e6:+.3f} MHz from N f_ref)")
    if abs(f_open - n * F_REF) > 0.5e6:
        raise SystemExit(f"run {name}: the open-loop DCO is {(f_open - n * F_REF) / 1e6:+.3f} MHz from N f_ref")
    # the TDC's readings must agree with the DCO's edges within two taps from cycle to cycle
    spread = max(wrap(x - o["c"]) for x in o["offs"]) - min(wrap(x - o["c"]) for x in o["offs"])
    if spread > 2.5 * o["g"]:
        raise SystemExit(f"run {name}: the TDC's readings disagree with the DCO's edges by {spread:.3f} UI"
                         " from cycle to cycle (more than two taps)")
    e_lock = o["e_lock"]
    # count errors: the modulus the logic set against the transistor divider's count
    div_edges = [t for t in rising_edges(wave, "v(div)", run.vdd / 2) if t > t_reset + 2 * T_REF]
    if len(div_edges) < 4:
        raise SystemExit(f"run {name}: too few divider edges ({len(div_edges)})")
    mods = sampled(wave, "v(modv)", [t + 3e-9 for t in div_edges[:-1]])
    expect = d / "expect.txt"
    expect.write_text("".join(f"{round(m)}\n" for m in mods))
    cnt = olmeas("counts", wave, "v(xtop.dco)", "v(div)", "--expect", expect,
                 "--from", (div_edges[0] + div_edges[1]) / 2, "--thr", run.vdd / 2, "--div-thr", run.vdd / 2)
    log(f"run {name}: {int(cnt['cycles'])} divider cycles, moduli {min(mods):.0f}-{max(mods):.0f},"
        f" {int(cnt['count_errors'])} counted otherwise")
    def sign_part():
        # the ten cycles: error at REF edge j from edges; the word that answers it
        # (set at the ckr edge after REF edge j+1) read just before REF edge j+2
        words = sampled(wave, "v(ftune)", [t0 + (j + 2) * T_REF - 1e-9 for j in range(j_close - 1, j_close + T_CYCLES)])
        pre = prep["word"]
        e_start = wrap(phase_mod1(edges, t_c) - (n * j_close) % 1.0 - e_lock)
        log(f"run {name}: the loop closed on REF edge {j_close} with a phase error of {e_start:+.3f} UI"
            f" (placed for {prep['e_start']:+.2f})")
        print(f"{name}_start_err_ui = {e_start:+.4f}")
        if abs(e_start) <= LOCK_WINDOW_UI or (e_start > 0) != (prep["e_start"] > 0):
            raise SystemExit(f"run {name} started {e_start:+.3f} UI from its lock phase: not the correction"
                             f" it must show (placed for {prep['e_start']:+.2f} UI)")
        if round(words[0]) != pre:
            raise SystemExit(f"run {name}: the word before closing is {words[0]:.0f}, not the preset {pre}")
        period_pre = sum(b - a for a, b in zip(win, win[1:])) / (len(win) - 1)
        bad_total = 0
        for k in range(T_CYCLES):
            j = j_close + k
            tj = t0 + j * T_REF
            e = wrap(phase_mod1(edges, tj) - (n * j) % 1.0 - e_lock)
            w = round(words[k + 1])
            dev = w - pre
            # the DCO's period while that word holds (from 5 ns after it is set)
            span = [x for x in edges if tj + T_REF + 5e-9 <= x <= tj + 2 * T_REF]
            period = (span[-1] - span[0]) / (len(span) - 1)
            lsb_s = abs(prep["k_hz"]) / (n * F_REF) ** 2
            why = []
            if abs(e) > LOCK_WINDOW_UI and dev != 0 and (dev > 0) == (e > 0):
                why.append("its change from the preset grows the error")
            if abs(e) > 2 * LOCK_WINDOW_UI and dev == 0:
                why.append("the word stands still")
            if abs(dev) >= 2 and (period - period_pre) * dev > 0.5 * lsb_s * abs(dev):
                why.append("the DCO's period moves against the code")
            bad_total += bool(why)
            log(f"run {name}: cycle {k + 1} (REF edge {j}, {tj * 1e9:.1f} ns): phase error {e:+.3f} UI,"
                f" word {w} ({dev:+d} from the preset), period {(period - period_pre) * 1e15:+.0f} fs"
                + (f": {'; '.join(why)}" if why else ""))
        return bad_total

    # a run that does not start with the correction it was placed for gives
    # no sign figure; its count errors and power still stand
    try:
        bad_total = sign_part()
    except SystemExit as why:
        log(f"run {name} ({run.corner}): no sign figure: {why}")
        bad_total = None
    iavg = re.findall(r"(?m)^iavg\s*=\s*([-+0-9.eE]+)", text)
    if not iavg:
        raise SystemExit(f"run {name}: the deck printed no supply current (iavg): see {d / 'ngspice.log'}")
    return {"sign_errors": bad_total, "count_errors": int(cnt["count_errors"]),
            "power_mw": -float(iavg[-1]) * run.vdd * 1e3}


# ---------------------------------------------------------------------------

def fit_all(run, ntap, targets):
    """The fits: header sweep beside the block delays, then band sweeps and
    fine tables for the headers and bands the targets need, in parallel."""
    fits = Fits(run, ntap)
    with ThreadPoolExecutor(2) as pool:
        dl = pool.submit(block_delays, run, ntap, N_S * F_REF)
        hs = sorted({fits.header_for(f) for f in sorted(targets, reverse=True)})
        delays = dl.result()
    with ThreadPoolExecutor(len(hs)) as pool:
        list(pool.map(fits.band_sweep, hs))
    hb = sorted({(fits.header_for(f), fits.band_for(fits.header_for(f), f)) for f in targets})
    # the first target's table (S's) at full priority: S waits for it
    first = (fits.header_for(targets[0]), fits.band_for(fits.header_for(targets[0]), targets[0]))
    with ThreadPoolExecutor(len(hb)) as pool:
        list(pool.map(lambda x: fits.fine_table(*x, low=x != first), hb))
    return fits, delays


def run_parallel(run, preps):
    def one(p):
        try:
            d, text = run_deck(run, p["name"], p["deck"], "run.inc", p["inc"], low=p.get("low", False))
            tr = re.findall(r"(?m)^run_end_s = ([-+0-9.eE]+)", text)
            t_ns = (float(tr[-1]) if tr else p.get("t_end", 0)) * 1e9
            for c in run.costs:
                if c["name"] == p["name"]:
                    c["t_ns"] = t_ns
            return d, text, None
        except SystemExit as why:
            return None, None, str(why)
    with ThreadPoolExecutor(len(preps)) as pool:
        return list(pool.map(one, preps))


def run_loop(run):
    """Fits, then S, T1 and T2 side by side. Each run starts as soon as its
    own preparation is done (S needs only the fitted table; T1 and T2 first
    read their preset words from the loaded DCO, ~2 minutes each), and each
    is measured as soon as it ends."""
    ntap = tdc_taps()
    fits, (ref_dly, div_dly) = fit_all(run, ntap, [N_S * F_REF, N_T1 * F_REF, N_T2 * F_REF])
    jobs = [("s", lambda: prep_s(run, fits, ntap, ref_dly, div_dly, "S")),
            ("t1", lambda: prep_t(run, fits, ntap, ref_dly, "t1", N_T1, -T_START_UI)),
            ("t2", lambda: prep_t(run, fits, ntap, ref_dly, "t2", N_T2, +T_START_UI))]
    # LOOP_RUNS (e.g. "t1,t2") runs some of them while working; the rows of
    # the runs left out then have no figure and fail as not measured
    only = os.environ.get("LOOP_RUNS")
    if only:
        jobs = [j for j in jobs if j[0] in only.split(",")]

    def one(job):
        name, make = job
        try:
            p = make()
            if name == "s":
                (d, text, err), = run_parallel(run, [p])
                if err:
                    raise SystemExit(err)
                measure_s(run, p, d, text)
                return name, None
            p, d, text = run_t(run, p, ntap)
            return name, measure_t(run, p, d, text)
        except SystemExit as why:
            log(f"run {name} ({run.corner}): no figures: {why}")
            return name, None
        except Exception:
            # a fault in this script: the run gives no figures (its rows then
            # fail as not measured); the other runs still report
            log(f"run {name} ({run.corner}): no figures: the script failed:\n{traceback.format_exc()}")
            return name, None

    with ThreadPoolExecutor(len(jobs)) as pool:
        t_res = {k: v for k, v in pool.map(one, jobs) if k != "s" and v is not None}
    log(f"runs T1 (N = {N_T1}) and T2 (N = {N_T2}) at {run.corner}: every analog block as transistors"
        " (schematic), logic co-simulated, ten reference cycles after the loop closes")
    for k, v in t_res.items():
        print(f"{k}_count_errors = {v['count_errors']}")
        if v["sign_errors"] is not None:
            print(f"{k}_sign_errors = {v['sign_errors']}")
    # a row's figure only when both runs gave it
    if len(t_res) == 2:
        print(f"count_errors = {t_res['t1']['count_errors'] + t_res['t2']['count_errors']}")
        if all(v["sign_errors"] is not None for v in t_res.values()):
            print(f"sign_errors = {t_res['t1']['sign_errors'] + t_res['t2']['sign_errors']}")
    if "t2" in t_res:
        log(f"run T2 ({run.corner}): analog supply power (the seven blocks) over the ten closed cycles at N = 20")
        print(f"power_mw = {t_res['t2']['power_mw']:.3f}")
    print_costs(run)


def run_fstep(run):
    ntap = tdc_taps()
    fits, (ref_dly, div_dly) = fit_all(run, ntap, [N_S * F_REF, N_F * F_REF])
    p = prep_s(run, fits, ntap, ref_dly, div_dly, "F")
    (d, text, err), = run_parallel(run, [p])
    if err:
        raise SystemExit(err)
    measure_f(run, p, d, text)
    print_costs(run)


def run_timing(run):
    """R11: the cost of the whole transistor deck: T2's deck for three
    reference cycles from the operating point."""
    ntap = tdc_taps()
    vvp = compile_cosim(run, "timing", [], {"TDC_N": ntap, "N_RESET": fixed(N_T2)})
    place = {"t_ref_fit": T_REF_LO, "e_fit": 0.0, "f_fit": 1e9}
    inc = t_inc(run, vvp, ntap, 1, 8, 128, N_T2, place, None, j_late_max=-1, n_cycles=1)
    d, text = run_deck(run, "timing", "loop_t.sp", "run.inc", inc)
    tran = re.findall(r"(?m)^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not tran:
        raise SystemExit("run timing: no transient time printed")
    run.costs[-1]["t_ns"] = (T_REF_LO + 2 * T_REF) * 1e9
    log(f"run timing ({run.corner}): whole transistor deck, about 60 ns from the operating point")
    print(f"timing_tran_s_per_cycle = {float(tran[-1]) * T_REF / (T_REF_LO + 2 * T_REF):.1f}")
    print_costs(run)


def run_behav(run):
    """The first loop: DCO d_osc with a nominal table, TDC, retime and divider
    behavioural in the co-simulation; nothing but the logic is product."""
    k_hz = 0.4e6
    f_lock = N_S * F_REF
    table = [(0, f_lock - 128 * k_hz), (255, f_lock + 127 * k_hz)]
    vvp = compile_cosim(run, "behav", ["BEH_TDC", "BEH_DIV"], {
        "TDC_N": 128, "N_RESET": fixed(N_S), "FTUNE_RESET": 128, "KINV_RESET": int(round(F_REF / k_hz * 256))})
    t_end = 2.0e-6
    inc = (bridge_models(run.vdd) + f".param vdd={run.vdd}\n.csparam t_end={t_end}\n"
           + f".model dcob d_osc(cntl_array=[0 255] freq_array=[{table[0][1]:.6e} {table[1][1]:.6e}]"
           " duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)\n"
           + logic_block(vvp, 0, "* no TDC: behavioural in the logic's bench top", False))
    d, text = run_deck(run, "behav", "loop_behav.sp", "run.inc", inc)
    t0 = 10e-9 + 50e-12
    m = olmeas("phase", d / "wave.txt", "v(dco)", "--n", N_S, "--fref", F_REF, "--t0", t0,
               "--from", 30e-9, "--to", t_end, "--window", LOCK_WINDOW_UI, "--hold", HOLD_S * 1e6,
               "--thr", run.vdd / 2)
    log("run behav: behavioural DCO, TDC, retime and divider; logic co-simulated (a model, not transistors)")
    print(f"behav_settle_us = {m['settle_us']:.4f}")
    print(f"behav_freq_err_ppm = {m['freq_err_ppm']:.3f}")


# ---------------------------------------------------------------------------
# The model bench

OLMODEL = ROOT / "build" / "model" / "olmodel"
# N for lock from reset: the ends of the range and the reset value
M_LOCK_N = [15.92, 19.875, 20.0]
# closed-loop transfer: REF phase modulation at these frequencies (Hz)
M_FM = [0.1e6, 0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 3.5e6, 4.0e6, 5.0e6, 7.0e6, 10e6]
# spread: carriers at the ends of the range and the reset value
M_SPREAD_N = [16.0, 19.875, 20.0]
# spur: fractions within 1/4096 of a whole number and of a half, both sides, and N = 20
M_SPUR_N = sorted({x + s / 4096 for x in (16, 17, 18, 19, 20) for s in (-1, 1) if 15.92 <= x + s / 4096 <= 20}
                  | {x + s / 4096 for x in (16.5, 17.5, 18.5, 19.5) for s in (-1, 1)} | {20.0, 19.875})
M_JITTER_N = 20.0          # 1000 MHz


def model_run(run, table, mode, n, *extra):
    """One olmodel run; its figures, or SystemExit with the model's reason."""
    args = [str(OLMODEL), str(table), mode, "--n", repr(n), *map(str, extra)]
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"olmodel {mode} at N = {n}: {done.stderr.strip()}")
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", done.stdout)}


def model_figures(run, table):
    """The model rows from the corner's table: each run's figures are logged,
    a row's figure printed only when every run it needs gave one."""
    d = run.folder("model")
    jobs = [("lock", n, ("--trace", d / "lock_trace.txt") if n == N_S else ()) for n in M_LOCK_N]
    jobs += [("transfer", N_S, ("--fm", fm)) for fm in M_FM]
    jobs += [("spread", n, ()) for n in M_SPREAD_N]
    jobs += [("spur", n, ()) for n in M_SPUR_N]
    jobs += [("spur", n, ("--dither", "off")) for n in M_SPUR_N]
    jobs += [("jitter", M_JITTER_N, ("--noise", "--psd", d / "pn.txt")),
             ("jitter", M_JITTER_N, ("--noise", "--dither", "off"))]

    def one(job):
        mode, n, extra = job
        try:
            return job, model_run(run, table, mode, n, *extra), None
        except SystemExit as why:
            return job, None, str(why)

    t0 = time.time()
    with ThreadPoolExecutor(2) as pool:
        res = list(pool.map(one, jobs))
    run.costs.append({"name": "model_runs", "minutes": (time.time() - t0) / 60, "start": (t0 - T_BENCH) / 60})
    bad = [why for _, _, why in res if why]
    for why in bad:
        log(f"model ({run.corner}): {why}")

    def worst(mode, key, pick, off=False):
        """(N, figure) of the worst run of a mode, None unless every run gave one."""
        want = [(job, r) for job, r, _ in res if job[0] == mode and ("off" in job[2]) == off]
        if not want or not all(r for _, r in want):
            return None
        return pick(((job[1], r[key]) for job, r in want), key=lambda x: x[1])

    log(f"loop model ({run.corner}): the corner's tables above, the logic Verilated from rtl/ (model)")
    w = worst("lock", "lock_us", max)
    if w:
        log(f"lock from reset, worst at N = {w[0]}")
        print(f"lock_us = {w[1]:.3f}")
    pts = [(job[2][1], r) for job, r, _ in res if job[0] == "transfer" and r]
    if len(pts) == len(M_FM):
        (d / "transfer.txt").write_text("f_hz h_mag h_phase_rad\n"
                                        + "".join(f"{f:.6e} {r['h_mag']:.6f} {r['h_phase_rad']:.6f}\n" for f, r in pts))
        bw = olmeas("bw", d / "transfer.txt", "--col", "h_mag")
        log(f"closed-loop transfer at N = {N_S}, REF phase modulated at {len(pts)} frequencies: {d / 'transfer.txt'}")
        print(f"bw_mhz = {bw['bw_hz'] / 1e6:.4f}")
        print(f"peaking_db = {bw['peaking_db']:.3f}")
    w = worst("spread", "spread_err_pct", max)
    if w:
        log(f"spread, 1 us averages against the triangle over a whole period, worst at N_c = {w[0]}")
        print(f"spread_err_pct = {w[1]:.5f}")
    spurs = {(job[1], "off" in job[2]): r for job, r, _ in res if job[0] == "spur"}
    (d / "spur.txt").write_text("n spur_dbc spur_hz dither_on\n" + "".join(
        f"{n:.9f} {r['spur_dbc'] if r else 'nan'} {r['spur_hz'] if r else 'nan'} {0 if off else 1}\n"
        for (n, off), r in sorted(spurs.items())))
    w = worst("spur", "spur_dbc", max)
    if w:
        log(f"spur, dither on, worst of {len(M_SPUR_N)} N at N = {w[0]}")
        print(f"spur_dbc = {w[1]:.2f}")
    w = worst("spur", "spur_dbc", max, off=True)
    if w:
        log(f"spur, dither off (not judged), worst at N = {w[0]}")
        print(f"spur_dither_off_dbc = {w[1]:.2f}")
    for job, r, _ in res:
        if job[0] == "jitter" and r:
            key = "jitter_ps" if "off" not in job[2] else "jitter_dither_off_ps"
            log(f"jitter at N = {job[1]}, 10 kHz-25 MHz, noise from the corner's estimates ({key})")
            print(f"{key} = {r['jitter_ps']:.3f}")


def run_model(run):
    """The model bench: the corner's tables from short decks of its own,
    then the loop model (model/) on them."""
    if not OLMODEL.exists():
        raise SystemExit(f"{OLMODEL} is missing: run make first")
    sys.path.insert(0, str(BENCHES))
    import model_fit
    import noise
    # the noise estimates beside the tables' decks
    with ThreadPoolExecutor(1) as pool:
        nz = pool.submit(noise.noise_lines, run)
        table = model_fit.fit_tables(run)
        lines = nz.result()
    with open(table, "a") as f:
        f.write("# noise estimates (benches/noise.py)\n" + "".join(x + "\n" for x in lines))
    log(f"model table ({run.corner}): {table}")
    model_figures(run, table)
    print_costs(run)


def main():
    # LOOP_MODE lets a make target run another mode through the same bench
    mode = os.environ.get("LOOP_MODE") or (sys.argv[1] if len(sys.argv) > 1 else "loop")
    run = Run()
    if not OLMEAS.exists():
        raise SystemExit(f"{OLMEAS} is missing: run make first")
    if mode == "behav":
        run_behav(run)
    elif mode == "timing":
        run_timing(run)
    elif mode == "fstep":
        run_fstep(run)
    elif mode == "loop":
        run_loop(run)
    elif mode == "model":
        run_model(run)
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main()
