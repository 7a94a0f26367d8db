#!/usr/bin/env python3
"""Olispan loop bench: the closed loop in ngspice with the logic co-simulated.

    python3 benches/loop.py loop     block fit, settling run, ten-cycle runs T1 and T2
    python3 benches/loop.py behav    the first loop: every analog block behavioural

Run by signoff as the command bench `loop` (signoff/olispan.toml), which sets
SIGNOFF_HEADER (models at the corner), SIGNOFF_NETLIST (the seven blocks as
transistors), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER/_VDD/_TEMP.

Runs (Olispan architecture, "Benches and sign-off"; design review R1, R7, R10, R11):
  fit     the DCO's frequency against its tuning word at the corner, from the
          transistor DCO (dco + bias) at the band and header codes the loop uses,
          for the behavioural DCO of the settling run.
  settle  behavioural DCO (d_osc, fitted above) and divider (beh_div); refbuf,
          TDC, retime and outbuf as transistors; logic in d_cosim. Starts at
          N = 19.875 from preset codes with a phase error of at least 1/4 UI and a
          2 MHz fine offset, steps N to 20 at T_STEP (R10). -> settle_us,
          freq_err_ppm.
  T1, T2  every analog block as transistors, ten reference cycles started near
          lock with a phase error: T1 at N = 15.875 (moduli 14-18 across 16),
          T2 at N = 20 -> count_errors, sign_errors, power_mw (T2).
Lock figures come from DCO edges against the ideal N x 50 MHz timeline, never
from the logic's own phase error (R1). Every figure names its run on the
comment line before it.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OLMEAS = ROOT / "build" / "model" / "olmeas"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6
T_REF = 1 / F_REF
TDC_N = 128               # taps of spice/tdc.spice
FRAC_BITS = 20
N_SETTLE = 19.875         # settling run, before the step (R10)
N_STEP = 20.0             # after the step
N_T1, N_T2 = 15.875, 20.0
T_RESET = 20e-9           # rst_n released here; the loop closes from the presets
T_SETTLE_END = 1.8e-6     # settling run: from reset to here at N = 19.875 (settle, then at least the 1 us hold)
WITH_STEP = os.environ.get("LOOP_STEP") == "1"   # R10 step after T_SETTLE_END (the long make target)
T_STEP = T_SETTLE_END
STEP_TAIL = 1.5e-6        # the step response, sampled until 1.5 us after it
LOCK_WINDOW_UI = 1 / 16   # lock window: the lock detector's threshold, +-1/16 UI (62.5 ps at 1 GHz) about the final phase
HOLD_S = 1.0e-6           # the final phase is the mean over the last 1 us before the step
FINE_OFFSET_HZ = 2e6      # the settling run's preset is 2 MHz off the lock code
T_CYCLES = 10             # ten reference cycles for T1 and T2
T_CLOSE_REQ = 40e-9       # T1/T2: the DCO and bias have settled from rest; the write that closes the loop starts
T_PLACE = 120e-9          # T1/T2: REF is placed for the start error from here; the loop closes at about 140-160 ns
TMAX = 20e-12             # 50 steps a 1 GHz cycle (known here, ngspice)


def log(*words):
    print("#", *words, flush=True)


class Run:
    """One corner's run folder and settings, from signoff's environment."""

    def __init__(self):
        env = os.environ
        self.dir = Path(env.get("SIGNOFF_DIR", ROOT / "build" / "loop" / env.get("SIGNOFF_CORNER", "tt"))).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.corner = env.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(env.get("SIGNOFF_VDD", "1.8"))
        self.header = env.get("SIGNOFF_HEADER", "")
        self.netlist = env.get("SIGNOFF_NETLIST", "")

    def path(self, name):
        return self.dir / name


def ngspice(run, name, deck):
    """Write and run one deck; fail on any ngspice error."""
    path = run.path(name + ".sp")
    path.write_text(deck)
    logf = run.path(name + ".log")
    with open(logf, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=run.dir, stdout=out, stderr=subprocess.STDOUT)
    text = logf.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)^\s*error|fatal|could not find a valid modelname|simulation interrupted|timestep too small", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice run {name} failed (exit {done.returncode}): {bad[:3]}; see {logf}")
    return text


def measured(text, name):
    """A .meas or print value from an ngspice log; a failed measure is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SystemExit(f"measure {name} failed or was not printed")
    return float(found[-1])


def olmeas(*args):
    done = subprocess.run([str(OLMEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"olmeas {' '.join(map(str, args))} failed: {done.stderr.strip()}")
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", done.stdout)}


def fixed(n):
    """N as unsigned 5.20 fixed point."""
    return int(round(n * (1 << FRAC_BITS)))


def compile_cosim(run, name, defines, params):
    """Icarus image of loop_top + olispan_ctrl for d_cosim."""
    vvp = run.path(name + ".vvp")
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + \
        sorted(str(p) for p in (ROOT / "benches" / "cosim").glob("*.sv"))
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "loop_top"]
    cmd += [f"-D{d}" for d in defines]
    cmd += [f"-Ploop_top.{k}={v}" for k, v in params.items()]
    done = subprocess.run(cmd + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()}")
    return vvp


# ---------------------------------------------------------------------------
# Deck pieces

def bridges(vdd):
    # XSPICE bridges default to 1 ns of delay: set here (known here, ngspice).
    return f"""
.model a2d adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model d2a dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
"""


IN_PORTS = ["ref_d", "dco_d", "ckr_d", "div_d", "pclk_d", "rstn_d", "nstep_d"]
OUT_BITS = (["en", "hdr1", "hdr0"] + [f"band{i}" for i in (3, 2, 1, 0)] + [f"fine{i}" for i in range(7, -1, -1)]
            + ["dith1", "dith0"] + [f"mod{i}" for i in (4, 3, 2, 1, 0)] + ["lock", "lol", "ckr_o", "div_o"])


def cosim_instance(vvp, tdc_nodes):
    """d_cosim: one input vector, one output vector, most significant bit first."""
    ins = " ".join(IN_PORTS + tdc_nodes)
    outs = " ".join(f"{b}_d" for b in OUT_BITS)
    return f"""
.model vlog d_cosim simulation="ivlng" sim_args=["{vvp}"]
acosim [{ins}] [{outs}] vlog
"""


def logic_sources(vdd, t_step):
    """pclk (100 MHz), reset (released at T_RESET, with a falling edge at
    0.5 ns so that the logic's asynchronous reset sees an event) and the
    request for the bench's one APB write at t_step, with real edges."""
    return f"""
vpclk pclk 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vrst rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {T_RESET} 0 {T_RESET + 100e-12} {vdd})
vstep nstep 0 pwl(0 0 {t_step} 0 {t_step + 100e-12} {vdd})
aclk [pclk rstn nstep] [pclk_d rstn_d nstep_d] a2d
"""


def reference(vdd, delay):
    """50 MHz square from a 50 ohm source with 100 ps edges, into refbuf's input."""
    return f"""
vref refsrc 0 pulse(0 {vdd} {delay} 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rref refsrc ref_in 50
"""


def behavioural_dco(table, vdd, node="dco_b"):
    """d_osc driven by the tuning word ftune = 255 - fine (fine bit 1 = slower),
    with the frequency table fitted from the transistor DCO at this corner."""
    codes = " ".join(f"{c}" for c, _ in table)
    freqs = " ".join(f"{f:.6e}" for _, f in table)
    fine_sum = " + ".join(f"{1 << i}*v(fine{i}_a)" for i in range(8))
    return f"""
afine [{' '.join(f'fine{i}_d' for i in range(8))}] [{' '.join(f'fine{i}_a' for i in range(8))}] d2a
bftune ftune 0 v = 255 - ({fine_sum}) / {vdd}
.model dcob d_osc(cntl_array=[{codes}] freq_array=[{freqs}] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
aosc %v ftune dco_d dcob
* the DCO's output edge, 45 ps as the transistor DCO's out at tt
.model d2a_dco dac_bridge(out_low=0 out_high={vdd} t_rise=45e-12 t_fall=45e-12)
adco [dco_d] [{node}] d2a_dco
"""


# ---------------------------------------------------------------------------
# Runs

def run_behav(run):
    """The first loop: DCO d_osc with a nominal table, TDC, retime and divider
    behavioural in the co-simulation; nothing but the logic is product."""
    k_hz = 0.4e6
    f_lock = N_SETTLE * F_REF
    ft_lock = 128
    ft_preset = ft_lock - round(FINE_OFFSET_HZ / k_hz)
    table = [(c, f_lock + (c - ft_lock) * k_hz) for c in (0, 255)]
    vvp = compile_cosim(run, "behav", ["BEH_TDC", "BEH_DIV"], {
        "TDC_N": TDC_N, "N_RESET": fixed(N_SETTLE), "STEP_DATA": fixed(N_STEP), "FTUNE_RESET": ft_preset,
        "KINV_RESET": int(round(F_REF / k_hz * 256))})
    t_end = T_STEP + STEP_TAIL
    deck = f"""* Olispan first loop: behavioural blocks, logic co-simulated
{bridges(run.vdd)}
{reference(run.vdd, 10e-9)}
aref [refsrc] [ref_d] a2d
{logic_sources(run.vdd, T_STEP)}
{behavioural_dco(table, run.vdd)}
vz0 zero 0 0
azero [zero zero] [ckr_d div_d] a2d
{cosim_instance(vvp, [])}
.control
set num_threads=1
option method=trap
tran 10p {t_end} 0 {TMAX}
set wr_singlescale
set wr_vecnames
wrdata behav.txt v(refsrc) v(dco_b) v(ftune)
.endc
.end
"""
    ngspice(run, "behav", deck)
    t0 = 10e-9 + 50e-12          # first REF source edge, mid-swing
    m = olmeas("phase", run.path("behav.txt"), "v(dco_b)", "--n", N_SETTLE, "--fref", F_REF, "--t0", t0,
               "--from", T_RESET, "--to", T_STEP, "--window", LOCK_WINDOW_UI, "--hold", HOLD_S * 1e6,
               "--dump", run.path("behav_phase.txt"))
    log("run behav: behavioural DCO, TDC, retime and divider; logic co-simulated (model of the loop, not transistors)")
    print(f"behav_settle_us = {m['settle_us']:.4f}")
    print(f"behav_freq_err_ppm = {m['freq_err_ppm']:.3f}")



def code_bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def dco_point_deck(run, points, t_run=100e-9, wr=None, wrname="dcostart.txt"):
    """Transistor DCO + bias at each (hdr, band, fine) point, codes from DC
    levels through 1 kohm (static control pins), out loaded by the next
    stages' estimate (TDC, divider, retime, outbuf inputs: 30 fF)."""
    pins = ["hdr0", "hdr1"] + [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]
    lines = [f"* Olispan DCO points at {run.corner}",
             f".include {run.header}", f".include {run.netlist}",
             f"vdd vdd 0 {run.vdd}", "ven en_s 0 {vdd}".replace("{vdd}", str(run.vdd)), "ren en_s en 1k",
             "xbias en vbp vdd 0 bias",
             "xdco vbp " + " ".join(f"{p}" for p in pins) + " out vdd 0 dco",
             "cload out 0 30f"]
    for p in pins:
        lines += [f"v{p} {p}_s 0 0", f"r{p} {p}_s {p} 1k"]
    lines += [".ic v(xdco.n1)=0", ".control", "set num_threads=1", "option method=trap"]
    for k, (hdr, band, fine) in enumerate(points):
        levels = code_bits("hdr", hdr, 2) | code_bits("band", band, 4) | code_bits("fine", fine, 8)
        for p, b in levels.items():
            lines.append(f"alter v{p} dc = {run.vdd * b}")
        # From rest, as the loop decks start (uic, .ic kicks the ring): the
        # bias settles in about 30 ns; the frequency is read over 15 periods
        # from 60 ns.
        lines += [f"tran 2p {t_run} 0 5p uic",
                  f"meas tran ta{k} when v(out)={run.vdd / 2} td=60n rise=1",
                  f"meas tran tb{k} when v(out)={run.vdd / 2} td=60n rise=16",
                  f"echo fpt{k} = $&tb{k} $&ta{k}"]
        if wr is not None and k == wr:
            lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wrname} v(out)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_dco(run, points, name, wr=None, t_run=100e-9):
    """Frequencies (Hz) of the transistor DCO at the given code points."""
    text = ngspice(run, name, dco_point_deck(run, points, t_run=t_run, wr=wr, wrname=f"{name}_wave.txt"))
    freqs = []
    for k in range(len(points)):
        m = re.search(rf"(?m)^fpt{k} = ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", text)
        if not m:
            raise SystemExit(f"DCO point {points[k]} gave no frequency: see {run.path(name + '.log')}")
        tb, ta = float(m[1]), float(m[2])
        if not tb > ta > 0:
            raise SystemExit(f"DCO point {points[k]} did not oscillate: see {run.path(name + '.log')}")
        freqs.append(15 / (tb - ta))
    return freqs


_BANDS = {}   # header code -> frequency of every band at mid fine, this corner
_FINE = {}    # (header, band) -> frequencies at the fitted tuning words


def choose_band(run, hdr, target_hz):
    """The band whose mid-fine frequency lies nearest the target, and a fine
    table (ftune -> Hz) across the whole fine range of that band."""
    if hdr not in _BANDS:
        _BANDS[hdr] = fit_dco(run, [(hdr, b, 127) for b in range(16)], f"fit_bands_h{hdr}")
    f_mid = _BANDS[hdr]
    band = min(range(16), key=lambda b: abs(f_mid[b] - target_hz))
    ftunes = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    if (hdr, band) not in _FINE:
        _FINE[hdr, band] = fit_dco(run, [(hdr, band, 255 - t) for t in ftunes], f"fit_fine_h{hdr}_b{band}")
    return band, list(zip(ftunes, _FINE[hdr, band])), f_mid


def ftune_for(table, f_hz):
    """The tuning word nearest f_hz by the fitted table, and the table's slope there."""
    best, slope = None, None
    for (c0, f0), (c1, f1) in zip(table, table[1:]):
        k = (f1 - f0) / (c1 - c0)
        c = c0 + (f_hz - f0) / k
        if c0 - 0.5 <= c <= c1 + 0.5 or best is None:
            best, slope = c, k
    return int(round(min(255, max(0, best)))), slope



def tdc_taps():
    """N, from the TDC subcircuit's q ports."""
    text = (ROOT / "spice" / "tdc.spice").read_text()
    head = re.search(r"(?ms)^\.subckt tdc (.*?)^(?!\+)", text)
    return len(re.findall(r"\bq\d+\b", head[1]))


def supplies(vdd):
    # vdda feeds the seven analog blocks (the power figure); vddl feeds the
    # kit buffers between the logic's bridges and the blocks' control pins.
    return f"vdda vdda 0 {vdd}\nvddl vddl 0 {vdd}\n"


def logic_to_pins(vdd, names, reset=None):
    """Logic outputs through dac bridges and kit buffers (real edges) to pins.
    Before the co-simulation's first event (the operating point) a bridge
    holds its bit at the logic's reset value, so the blocks start from the
    preset codes."""
    reset = reset or {}
    lines = [f".model d2a_r0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12)",
             f".model d2a_r1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=50e-12 t_fall=50e-12)"]
    for n in names:
        lines.append(f"alg_{n} [{n}_d] [{n}_l] d2a_r{reset.get(n, 0)}")
        lines.append(f"xb_{n} {n}_l 0 0 vddl vddl {n} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def reset_bits(hdr, band, ftune, n):
    """The logic's outputs in reset with these presets (rtl/olispan_ctrl.sv):
    en high, the header and band codes, fine = ~ftune, dither off, mod = int(N)."""
    bits = {"en": 1} | code_bits("hdr", hdr, 2) | code_bits("band", band, 4) | \
        code_bits("fine", 255 - ftune, 8) | code_bits("mod", int(n), 5)
    return bits


def pins_to_logic(nodes, names):
    return f"apl [{' '.join(nodes)}] [{' '.join(names)}] a2d"


def phase_args(n, t0, t_from, t_to):
    return ["--n", n, "--fref", F_REF, "--t0", t0, "--from", t_from, "--to", t_to,
            "--window", LOCK_WINDOW_UI, "--hold", HOLD_S * 1e6]


def wrap(x):
    return (x + 0.5) % 1.0 - 0.5


def settle_deck(run, vvp, table, ntap, ref_delay, t_end):
    q = [f"q{i}" for i in range(ntap)]
    return f"""* Olispan settling run at {run.corner}: behavioural DCO and divider, refbuf/TDC/retime/outbuf transistors
.include {run.header}
.include {run.netlist}
.include {KIT_CELLS}
{supplies(run.vdd)}
{bridges(run.vdd)}
{reference(run.vdd, ref_delay)}
xrefbuf ref_in dith0 dith1 ref vdda 0 refbuf
{behavioural_dco(table, run.vdd, "dco")}
* outbuf is outside the loop: its input load is in the DCO fit, and it is
* simulated in the ten-cycle runs and the duty bench.
xtdc ref dco en {' '.join(q)} vdda 0 tdc
xretime ref dco ckr vdda 0 retime
CwDco dco 0 15f
CwRef ref 0 10f
{pins_to_logic(q + ['ckr'], [n + '_d' for n in q] + ['ckr_d'])}
vz0 zero 0 0
azero [zero zero] [ref_d div_d] a2d
{logic_sources(run.vdd, T_STEP)}
{logic_to_pins(run.vdd, ['en', 'dith0', 'dith1'], {'en': 1})}
{cosim_instance(vvp, [n + '_d' for n in reversed(q)])}
.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1; keep the standard 7
set xtrtol=7
option method=trap bypass=1 klu
* keep only what is measured: a whole-circuit record of 2 us runs to gigabytes
save v(refsrc) v(dco) v(ftune) v(ckr)
tran 10p {t_end} 0 {TMAX}
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(refsrc) v(dco) v(ftune) v(ckr)
quit
.endc
.end
"""


def t_deck(run, name, vvp, ntap, ref_delay, t_end, t_avg, reset):
    q = [f"q{i}" for i in range(ntap)]
    ctl = ["en", "hdr0", "hdr1"] + [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)] + \
        ["dith0", "dith1"] + [f"mod{i}" for i in range(5)]
    top_ports = ("ref_in en hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 "
                 "dith0 dith1 mod0 mod1 mod2 mod3 mod4 clk_out ckr div " + " ".join(q) + " vdda 0")
    # the words as the logic drives them (its bridges' outputs, clean rails),
    # bit by bit at mid-swing: the block pins carry the DCO's ripple
    fine_sum = " + ".join(f"{1 << i}*u(v(fine{i}_l)-{run.vdd / 2})" for i in range(8))
    mod_sum = " + ".join(f"{1 << i}*u(v(mod{i}_l)-{run.vdd / 2})" for i in range(5))
    return f"""* Olispan {name} at {run.corner}: every analog block as transistors, logic co-simulated
.include {run.header}
.include {run.netlist}
.include {ROOT}/spice/olispan_analog.spice
.include {KIT_CELLS}
{supplies(run.vdd)}
{bridges(run.vdd)}
{reference(run.vdd, ref_delay)}
xtop {top_ports} olispan_analog
cclk clk_out 0 200f
{pins_to_logic(q + ['ckr', 'div'], [n + '_d' for n in q] + ['ckr_d', 'div_d'])}
vz0 zero 0 0
azero [zero zero] [ref_d dco_d] a2d
{logic_sources(run.vdd, T_CLOSE_REQ)}
{logic_to_pins(run.vdd, ctl, reset)}
{cosim_instance(vvp, [n + '_d' for n in reversed(q)])}
bft ftune 0 v = 255 - ({fine_sum})
bmod modv 0 v = {mod_sum}
.ic v(xtop.xdco.n1)=0
.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1; keep the standard 7
set xtrtol=7
option method=trap bypass=1 klu
* keep only what is measured: a whole-circuit record runs to gigabytes
save v(refsrc) v(xtop.dco) v(div) v(ftune) v(modv) vdda#branch
tran 10p {t_end} 0 {TMAX} uic
meas tran iavg avg i(vdda) from={t_avg[0]} to={t_avg[1]}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(refsrc) v(xtop.dco) v(div) v(ftune) v(modv)
quit
.endc
.end
"""



T_TDC_CK = 0.15e-9         # TDC: ref pin to its flops' clock (the TDC's note tdc-t-valid: 0.15-0.18 ns)


def refbuf_delay(run):
    """refbuf's delay from the 50 ohm REF source's mid-edge to ref's, loaded
    as in the loop (TDC ref pin 9.4 fF, retime d, wire)."""
    deck = f"""* Olispan refbuf delay at {run.corner}
.include {run.header}
.include {run.netlist}
vdda vdda 0 {run.vdd}
{reference(run.vdd, 5e-9)}
xrefbuf ref_in 0 0 ref vdda 0 refbuf
cload ref 0 22f
.control
set num_threads=1
option method=trap
tran 2p 30n 0 5p
meas tran dly trig v(refsrc) val={run.vdd / 2} rise=2 targ v(ref) val={run.vdd / 2} rise=2
echo refdly = $&dly
quit
.endc
.end
"""
    text = ngspice(run, "refbuf_delay", deck)
    m = re.search(r"(?m)^refdly = ([-+0-9.eE]+)\s*$", text)
    if not m or not 0 < float(m[1]) < 5e-9:
        raise SystemExit(f"refbuf delay not measured: see {run.path('refbuf_delay.log')}")
    return float(m[1])


def lock_phase_estimate(run, f):
    """Where the loop will lock against the ideal timeline (UI): the TDC holds
    the DCO half a period from its sampling instant, which lags the REF source
    by refbuf's delay and the TDC's clock tree."""
    return (0.5 - (refbuf_delay(run) + T_TDC_CK) * f) % 1.0


def rising_edges(path, vec, thr):
    m = subprocess.run([str(OLMEAS), "edges", str(path), vec, "--thr", str(thr)], capture_output=True, text=True)
    if m.returncode != 0:
        raise SystemExit(f"olmeas edges failed: {m.stderr.strip()}")
    return [float(x) for x in re.findall(r"(?m)^edge = ([-+0-9.eE]+)", m.stdout)]


def dco_phase(edges, t):
    """DCO phase in UI at time t, from its rising edges (edge 0 at phase 0)."""
    for i in range(len(edges) - 1):
        if edges[i] <= t < edges[i + 1]:
            return i + (t - edges[i]) / (edges[i + 1] - edges[i])
    raise SystemExit(f"no DCO edges around {t}")


def ref_delay_for(edges, n, e_target, t_after=25e-9):
    """A REF source delay D in [0, T_REF) such that, at the first REF edge
    after t_after (when the ring has left its start-up), the phase error
    against the ideal timeline from the first REF edge is e_target (mod 1)."""
    if len(edges) < 6 or edges[-1] < t_after + T_REF / 2:
        raise SystemExit(f"the DCO start-up run has too few rising edges ({len(edges)})")
    for step in range(10000):
        t0 = step * 2e-12 + 50e-12
        k = math.ceil((t_after - t0) / T_REF)
        t1 = t0 + k * T_REF
        if t1 >= edges[-1]:
            continue
        if abs(wrap(dco_phase(edges, t1) - n * k - e_target)) < 0.004:
            return t0 - 50e-12
    raise SystemExit("no REF delay gives the wanted start phase")


def choose_header(run):
    """The header code the loop runs at: the fastest code whose slowest setting
    (band 15, fine 255) still reaches 780 MHz or below, which keeps the fine
    LSB and the fine range's margin (the DCO's note "dco-header-choice")."""
    f = fit_dco(run, [(h, 15, 255) for h in range(4)], "fit_header")
    ok = [h for h in range(4) if f[h] <= 780e6]
    hdr = max(ok) if ok else 0
    log(f"header at {run.corner}: band 15, fine 255 gives " + ", ".join(f"{x / 1e6:.0f}" for x in f)
        + f" MHz for codes 0-3: code {hdr}")
    return hdr


def prep_settle(run, ntap, hdr):
    """Fit the behavioural DCO at this corner and write the settling run."""
    f_lock = N_SETTLE * F_REF
    band, table, _ = choose_band(run, hdr, f_lock)
    ft_lock, k_hz = ftune_for(table, f_lock)
    ft_preset = max(0, ft_lock - round(FINE_OFFSET_HZ / k_hz))
    log(f"fit at {run.corner}: header {hdr}, band {band}, lock word {ft_lock}, {k_hz / 1e6:.3f} MHz/LSB,"
        f" preset {ft_preset} (2 MHz below)")
    vvp = compile_cosim(run, "settle", ["BEH_DIV"], {
        "TDC_N": ntap, "N_RESET": fixed(N_SETTLE), "STEP_DATA": fixed(N_STEP), "FTUNE_RESET": ft_preset,
        "BAND_RESET": band, "HDR_RESET": hdr, "KINV_RESET": int(round(F_REF / k_hz * 256))})
    # The behavioural DCO starts at t = 0, its first rising edge half a period
    # in; REF is placed so that the start lies about 0.4 UI from the lock phase.
    t_end = T_SETTLE_END + (STEP_TAIL if WITH_STEP else 0)
    f_pre = f_lock - FINE_OFFSET_HZ
    phase_at_10ns = f_pre * 10e-9 - 0.5
    e_est = lock_phase_estimate(run, f_lock)
    log(f"lock phase estimate at {run.corner}: {e_est:.3f} UI (refbuf delay and TDC clock)")
    ref_delay = 10e-9 + ((e_est + 0.4 - phase_at_10ns) % 1.0) / f_pre - 50e-12
    return {"name": "settle", "deck": settle_deck(run, vvp, table, ntap, ref_delay, t_end), "t0": ref_delay + 50e-12}


def measure_settle(run, prep):
    m = olmeas("phase", run.path("settle.txt"), "v(dco)", *phase_args(N_SETTLE, prep["t0"], T_RESET, T_SETTLE_END),
               "--dump", run.path("settle_phase.txt"))
    seq = [tuple(map(float, line.split()[:2])) for line in run.path("settle_phase.txt").read_text().splitlines()
           if line and line[0] not in "#t"]
    first = next(e for t, e in seq if t + prep["t0"] >= T_RESET)
    init_err = wrap(first - m["final_ui"])
    log(f"run settle ({run.corner}): behavioural DCO and divider fitted at this corner; refbuf, TDC and retime"
        " as transistors (schematic); logic co-simulated; N = 19.875")
    log(f"run settle: start {init_err:+.3f} UI from the lock phase, preset 2 MHz below the lock word;"
        f" lock window +-{LOCK_WINDOW_UI:.4f} UI; final phase {m['final_ui']:.4f} UI")
    if abs(init_err) < 0.25:
        raise SystemExit(f"settling run started only {init_err:+.3f} UI from its lock phase (needs >= 1/4 UI)")
    print(f"init_err_ui = {abs(init_err):.4f}")
    print(f"settle_us = {m['settle_us'] - (T_RESET - prep['t0']) * 1e6:.4f}")
    print(f"freq_err_ppm = {abs(m['freq_err_ppm']):.3f}")
    return m["final_ui"] % 1.0


def prep_t(run, name, n, ntap, hdr, e_est):
    """A ten-cycle transistor run at N = n. The loop starts open at the preset
    word (the DCO and its bias settle from rest); an APB write closes it at
    about T_CLOSE_REQ + 0.1 us. REF is placed so that the DCO is then about
    0.3 UI behind the lock phase (e_est)."""
    f = n * F_REF
    band, table, _ = choose_band(run, hdr, f)
    ft, k_hz = ftune_for(table, f)
    # The DCO alone at these codes, from rest, shows where its edges fall.
    fit_dco(run, [(hdr, band, 255 - ft)], f"{name}_start", wr=0, t_run=T_PLACE + 2 * T_REF)
    edges = rising_edges(run.path(f"{name}_start_wave.txt"), "v(out)", run.vdd / 2)
    ref_delay = ref_delay_for(edges, n, wrap(e_est - 0.3), t_after=T_PLACE)
    vvp = compile_cosim(run, name, [], {
        "TDC_N": ntap, "N_RESET": fixed(n), "STEP_DATA": 2, "STEP_ADDR": 0x14, "LOOP_EN_RESET": 0,
        "FTUNE_RESET": ft, "BAND_RESET": band, "HDR_RESET": hdr, "KINV_RESET": int(round(F_REF / k_hz * 256))})
    t_end = T_PLACE + (T_CYCLES + 3) * T_REF
    log(f"run {name} at {run.corner}: N = {n}, header {hdr}, band {band}, preset word {ft}")
    return {"name": name, "n": n, "ftune": ft, "t0": ref_delay + 50e-12, "t_end": t_end,
            "deck": t_deck(run, name, vvp, ntap, ref_delay, t_end, (T_PLACE, t_end), reset_bits(hdr, band, ft, n))}


def measure_t(run, prep, text, e_lock):
    """count errors over the run; sign errors over the ten cycles after the
    loop closes: the tuning word's departure from its preset against the
    phase error from DCO edges (relative to the settling run's lock phase),
    counted where the error lies outside the lock window and the word has
    moved. The first cycle is the REF sample behind the first change of the
    word after the closing write (one reference cycle of logic latency)."""
    name, n, t0 = prep["name"], prep["n"], prep["t0"]
    data = run.path(name + ".txt")
    edges = rising_edges(data, "v(xtop.dco)", run.vdd / 2)
    grid = [T_CLOSE_REQ + i * 0.5e-9 for i in range(int((prep["t_end"] - T_CLOSE_REQ) / 0.5e-9) - 1)]
    words = sampled(data, "v(ftune)", grid)
    moved = [t for t, w in zip(grid, words) if abs(w - prep["ftune"]) >= 0.5]
    if not moved:
        raise SystemExit(f"run {name}: the tuning word never left its preset after the closing write")
    k0 = math.floor((moved[0] - t0) / T_REF)          # last REF edge before the first change
    first = t0 + (k0 - 1) * T_REF                      # the sample that change answers
    if first + (T_CYCLES + 1) * T_REF > prep["t_end"]:
        raise SystemExit(f"run {name}: the loop closed too late for ten cycles")
    ft_seq = sampled(data, "v(ftune)", [first + (k + 2) * T_REF - 1e-9 for k in range(T_CYCLES)])
    out, bad_total = {}, 0
    for k in range(T_CYCLES):
        tk = first + k * T_REF
        e = wrap(dco_phase(edges, tk) - n * F_REF * (tk - t0) - e_lock)
        dev = round(ft_seq[k]) - prep["ftune"]
        bad = abs(e) > LOCK_WINDOW_UI and dev != 0 and (dev > 0) == (e > 0)
        bad_total += bad
        log(f"run {name}: cycle {k + 1} ({tk * 1e9:.1f} ns): phase error {e:+.3f} UI, tuning word {dev:+d}"
            " from preset" + (" (grows the error)" if bad else ""))
    out["sign_errors"] = bad_total
    # The logic writes mod just after each div rising edge; the divider counts
    # that modulus in the cycle that starts at the next div rising edge.
    div_edges = [t for t in rising_edges(data, "v(div)", run.vdd / 2) if t > T_RESET + 2 * T_REF]
    if len(div_edges) < 4:
        raise SystemExit(f"run {name}: too few divider edges ({len(div_edges)})")
    mods = sampled(data, "v(modv)", [t + 3e-9 for t in div_edges[:-1]])
    expect = run.path(name + "_expect.txt")
    expect.write_text("".join(f"{round(m)}\n" for m in mods))
    c = olmeas("counts", data, "v(xtop.dco)", "v(div)", "--expect", expect, "--from", (div_edges[0] + div_edges[1]) / 2,
               "--thr", run.vdd / 2, "--div-thr", run.vdd / 2)
    out["count_errors"] = int(c["count_errors"])
    log(f"run {name}: {int(c['cycles'])} divider cycles, moduli {min(mods):.0f}-{max(mods):.0f},"
        f" {out['count_errors']} counted otherwise")
    out["power_mw"] = -measured(text, "iavg") * run.vdd * 1e3
    return out


def sampled(path, vec, times):
    m = subprocess.run([str(OLMEAS), "sample", str(path), vec, *map(str, times)], capture_output=True, text=True)
    if m.returncode != 0:
        raise SystemExit(f"olmeas sample failed: {m.stderr.strip()}")
    vals = [float(x) for x in re.findall(r"(?m)^value = ([-+0-9.eE]+)", m.stdout)]
    if len(vals) != len(times):
        raise SystemExit("olmeas sample gave too few values")
    return vals


def run_loop(run):
    """Fits first; then the settling run and T1, T2 side by side (three
    ngspice runs, one thread each); then the measurements. A failed
    simulation fails the bench; a measurement that finds no answer (no lock,
    no closing of the loop) prints why, and its figures are missing, so that
    their rows fail while the other runs' figures still count."""
    ntap = tdc_taps()
    hdr = choose_header(run)
    preps = [prep_settle(run, ntap, hdr),
             prep_t(run, "t1", N_T1, ntap, hdr, lock_phase_estimate(run, N_T1 * F_REF)),
             prep_t(run, "t2", N_T2, ntap, hdr, lock_phase_estimate(run, N_T2 * F_REF))]
    with ThreadPoolExecutor(len(preps)) as pool:
        texts = list(pool.map(lambda p: ngspice(run, p["name"], p["deck"]), preps))
    try:
        e_lock = measure_settle(run, preps[0])
    except SystemExit as why:
        log(f"run settle ({run.corner}): no settling figure: {why}")
        e_lock = None
    results = {}
    for prep, text in zip(preps[1:], texts[1:]):
        try:
            if e_lock is None:
                raise SystemExit("the settling run gave no lock phase to judge signs against")
            results[prep["name"]] = measure_t(run, prep, text, e_lock)
        except SystemExit as why:
            log(f"run {prep['name']} ({run.corner}): no figures: {why}")
    log(f"runs T1 (N = {N_T1}) and T2 (N = {N_T2}) at {run.corner}: every analog block as transistors"
        " (schematic), logic co-simulated, ten reference cycles after the loop closes")
    if len(results) == 2:
        print(f"count_errors = {results['t1']['count_errors'] + results['t2']['count_errors']}")
        print(f"sign_errors = {results['t1']['sign_errors'] + results['t2']['sign_errors']}")
    if "t2" in results:
        log(f"run T2 ({run.corner}): analog supply power (the seven blocks) over the closed ten cycles at N = 20")
        print(f"power_mw = {results['t2']['power_mw']:.3f}")


def run_timing(run):
    """R11: wall time of one reference cycle (20 ns) of the whole transistor
    deck (every block, logic co-simulated), netlist expansion apart."""
    ntap = tdc_taps()
    vvp = compile_cosim(run, "timing", [], {"TDC_N": ntap})
    t_start = 20e-9
    deck = t_deck(run, "timing", vvp, ntap, 5e-9, t_start + T_REF, (t_start, t_start + T_REF),
                  reset_bits(1, 8, 128, N_SETTLE))
    deck = deck.replace("option method=trap bypass=1", "option method=trap bypass=1\nrusage all")
    deck = deck.replace("quit\n.endc", "rusage all\nquit\n.endc")
    text = ngspice(run, "timing", deck)
    parse = sum(float(x) for x in re.findall(r"(?m)^(?:Subckt and Param expansion|Netlist parsing) time = ([0-9.eE+-]+)", text))
    tran = measured(text, "Transient analysis time")
    log(f"run timing ({run.corner}): whole transistor deck, {T_REF * 1e9 + 20:.0f} ns from start")
    print(f"timing_parse_s = {parse:.1f}")
    print(f"timing_tran_s_per_cycle = {tran * T_REF / (t_start + T_REF):.1f}")



def run_settle_timing(run, gate):
    """R11: wall time of one reference cycle of the settling run's deck
    (behavioural DCO and divider, the rest transistors); gate=0 holds the TDC
    chain stopped, to show what a gated chain would save."""
    ntap = tdc_taps()
    vvp = compile_cosim(run, "stiming", ["BEH_DIV"], {"TDC_N": ntap})
    table = [(0, 960e6), (255, 1040e6)]
    deck = settle_deck(run, vvp, table, ntap, 5e-9, 40e-9)
    if not gate:
        deck = deck.replace("xtdc ref dco en ", "xtdc ref dco 0 ")
    deck = deck.replace("quit\n.endc", "rusage all\nquit\n.endc")
    text = ngspice(run, "stiming", deck)
    tran = measured(text, "Transient analysis time")
    pts = measured(text, "Transient timepoints")
    print(f"stiming_s_per_cycle = {tran / 2:.1f}")
    print(f"stiming_points_per_ns = {pts / 40:.1f}")


def main():
    # LOOP_MODE lets a make target run another mode through the same bench
    mode = os.environ.get("LOOP_MODE") or (sys.argv[1] if len(sys.argv) > 1 else "loop")
    run = Run()
    if not OLMEAS.exists():
        raise SystemExit(f"{OLMEAS} is missing: run make first")
    if mode == "behav":
        run_behav(run)
    elif mode in ("stiming", "stiming_off"):
        run_settle_timing(run, mode == "stiming")
    elif mode == "timing":
        run_timing(run)
    elif mode == "loop":
        run_loop(run)
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main()
