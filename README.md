# Olispan

Olispan is a 796–1000 MHz spread-spectrum clock generator IP for the general
clocks of a system on chip, in SKY130 at 1.8 V ±5% over −40 to 125 °C. It is
a fractional-N digital PLL from a 50 MHz reference: an inverter-chain TDC
reads the DCO's phase against REF modulo one DCO period, the phase that the
fractional modulus predicts (R = frac ΣN) is taken off before the filter, so
the MASH 1-1 that drives the divider never reaches the loop filter, and a
digital PI filter, normalised by the DCO's measured gain, tunes a
three-stage ring DCO through binary varactor banks. The requirements are the
Olispan specification; the plan is the Olispan architecture.

## Block diagram

```
ref_in ─► refbuf ──ref──┬──────────────────────────► tdc ── q[N-1:0] ──┐
 (50 MHz, 50 Ω) ▲dith   └──► retime ── ckr ─────────────────────┐      │
                │             ▲ (REF sampled by the DCO)        ▼      ▼
 bias ─vbp─► dco ─dco─┬───────┴──► tdc chain        logic, ckr domain: decode ε,
  ▲ en   hdr,band,fine├──► divider ── div ──┐       φe = wrap(g·ε − R − ½ − gd·d), PI / K̂dco,
  │                   │   TSPC 2/3 ×4 + ext │       acquisition, LMS (g, gd), dither, triangle,
  │                   │        ▲ mod[4:0]   ▼       lock and loss of lock; pclk: APB registers, watchdog
  │                   │        └── logic, div domain: triangle copy, MASH 1-1, modulus register, edge count
  │                   └──► outbuf ─► clk_out
  └── en, hdr, band, fine, dith, mod (through kit buffers) ◄── logic
```

| part | where |
|---|---|
| analog blocks, one subcircuit a file | spice/ (refbuf, bias, dco, tdc, divider, retime, outbuf; the analog top olispan_analog.spice) |
| logic (SystemVerilog, top olispan_ctrl) | rtl/; its registers: docs/registers.md |
| logic bench and reset test (Icarus) | tb/ |
| ngspice benches and the loop script | benches/ |
| loop model (C++, the logic Verilated from rtl/), measurement library and its known-answer tests | model/ (olmodel, olmeas) |
| sizing tables (benches/tables.py) and their reader (C++) with its known-answer tests | tools/ |
| sign-off configuration and open items | signoff/ |
| review table, notes, interfaces | docs/ |

## Results

Every figure below is a **schematic** figure or the loop model's (kind
model: the model on tables measured on the schematic): no block is drawn or
extracted yet. "CI run" is `signoff run signoff/olispan.toml` as CI runs it (make test,
.ci/run on a clean clone; a row names the commit; the CI run of eacf9a2, the
latest, gave the lock, model and dco bench figures below, as read from its
logs); a block bench's figures come
from `signoff sim signoff/olispan.toml BENCH --corner C` runs, named by their
folder under build/signoff/ (`make blocks` repeats the block benches).

| figure | value | run | kind |
|---|---|---|---|
| closed-loop bandwidth (bandwidth, x_bw_stretch) | 3.09 MHz tt, 3.07 slow, 3.24 fast (limits 2.4–3.6; stretch 2.7–3.3): REF phase-modulated by 60 ps at 14 frequencies, 0.1–10 MHz, after acquisition from reset | CI run of eacf9a2, bench `model` | model |
| peaking (peaking) | 0.26 dB tt, 0.31 slow, 0.26 fast (limit 2) | the same runs | model |
| lock from reset (lock_time) | 14.5 µs tt, 13.7 slow, 12.8 fast, worst of N = 15.92, 19.875, 20 (limit 30): the logic's lock and the DCO's phase against the ideal timeline both held to the run's end | the same runs | model |
| spread tracking (spread_tracking) | 0.0062% tt, 0.0069% slow, 0.0064% fast of the carrier (limit 0.02%), 1 µs averages over a whole triangle period at N_c = 16, 19.875, 20 | the same runs | model |
| fractional spur (spur) | **−31.2 dBc** tt, **−30.4** slow, **−33.8** fast, dither on, worst of 19 N within 1/4096 of whole and half numbers, 19.875 and 20 (limit −35; pending spur); dither off, not judged: −28.8, −27.5, −30.8. At fast the model's fine weights alone move it: this run's table with the fine weights of a run before issue 37's Cx (build/signoff/k43-model-fast, −35.3) gives −35.4 (olmodel, scratch; pending model-fine-weights) | the same runs | model |
| integrated jitter, 10 kHz–25 MHz (jitter) | **28.8 ps** at slow, 1000 MHz, dither on (limit 18, stretch 12; pending jitter); 25.0 tt, 23.7 fast; dither off 28.7 at slow | the same runs | model estimate |
| DCO phase noise at 1 MHz, figure of merit | −80.6 dBc/Hz and −132.9 dB tt; −79.6 and −132.8 slow; −80.7 and −134.0 fast, at the lock code near 1000 MHz (vv carries 94–99% of it, from the bias) | the same runs (benches/noise.py) | estimate |
| refbuf jitter per REF edge | 6.1 fs tt, 7.5 slow, 5.4 fast on the loop's square (an earlier bench gave 1.4 ps on a 0.6 Vpp sine; pending refbuf-jitter) | the same runs | estimate |
| lock at tt (lock_tt) | **0.330 µs** (limit 1.5): closed at REF edge 11, +0.363 UI from its final phase; the bench's end rule (16 cycles within 1/8 UI) held from 0.648 µs; run ended at 1.648 µs | CI run, bench `loop`, run S at tt: behavioural DCO and divider fitted at tt, refbuf, TDC and retime as transistors, logic co-simulated, N = 19.875 | schematic |
| lock at every corner (lock_all) | tt 0.330 µs, slow **0.310 µs** (closed +0.398 UI off), fast **0.330 µs** (closed +0.361 UI off) | CI run, bench `loop`, run S at each corner | schematic |
| frequency over the 1 µs hold (lock_freq) | 11.7 ppm tt, 28.1 slow, 25.0 fast (limit 100) | the same runs | schematic |
| divider counts (lock_count) | **0** count errors at tt, slow and fast: T1 (moduli 15–17) and T2 (moduli 20) at each corner | CI run, bench `loop`, runs T1 (N = 15.875) and T2 (N = 20), every block as transistors | schematic |
| correction sign (lock_sign) | **0** sign errors at tt, slow and fast over each run's ten closed cycles; every T run on its first try, closed −0.207, −0.193, −0.193 UI from the lock phase (T1, placed for −0.19) and +0.150, +0.227, +0.210 UI (T2, placed for +0.19) at tt, slow, fast | the same runs | schematic |
| analog power at 1000 MHz (power) | **9.57 mW** at tt over T2's ten closed cycles at N = 20 (limit 25); 8.32 slow, 8.72 fast (not judged there) | CI run, run T2 | schematic |
| loop bench cost | from minute 0.6 of make test (the locked rows list the loop bench's first) to 78.7 at fast, the critical path: 78.1 minutes at fast, 333.5 CPU minutes over three corners; run S from minute 9.7–10.2 of the bench after the fits: 42.1 minutes tt, 35.2 slow, 55.9 fast; T1 and T2 23.6 and 28.6 minutes tt, 21.1 and 20.5 slow, 33.3 and 33.9 fast, from minute 37.3–44.3 of the bench, behind two preset reads each that took 23–29 minutes beside S and the model, dco and duty runs | CI run of eacf9a2, bench `loop` (cost_* figures; .ci/run's critical path) | — |
| run F, step of N by 1/16 (F12) | peak 0.351 UI against the moduli the logic applied (written at 0.326 µs, applied 80 ns later); from a 50 ps-ceiling deck whose TDC reads 4% slow | the landed design's blocks: `make fstep` at tt, re-measured with the final script (build/signoff/fstep); the plot is docs/plots/fstep_tt.png | schematic |
| output range, all codes (range_low, range_high) | 616.9–2412.7 MHz at tt; 548.0–1974.1 slow; 746.8–3175.6 fast (limits ≤ 796, ≥ 1000) | CI run of eacf9a2, bench `dco` at tt, slow, fast, wire 0.25 C_min a node | schematic |
| range with wire 1.2 C_min a node | 413.5–1350 MHz at tt; 375.7–1113 slow; 494.3–1771 fast | the same runs | schematic |
| band overlap (band_overlap) | 59.1% tt, 59.2% slow, 63.1% fast (limit ≥ 25) | the same runs | schematic |
| f(125 °C) ÷ f(−40 °C) at the lock codes (dco_tempco, dco_tempco_796) | 1.016 and 1.037 at tt; 1.107 and 1.131 slow; 0.973 and 0.944 fast (1000 and 796 MHz codes; limits 0.82–1.22) | the same runs | schematic |
| header step, f 0.5 µs after it against 0.8 µs (dco_hdr_settle) | 0.004% tt, 0.027% slow, 0.010% fast (limit 0.5%) | the same runs | schematic |
| header steps, band 0 at mid fine | 1.45, 1.57, 1.03 at tt; 1.38, 1.50, 1.03 slow; 1.46, 1.72, 1.04 fast (legs 120 always on, 78 and 410 units) | the same runs | schematic |
| bias core and DCO period held still (x_bias_still, x_bias_still_hv, x_period_still, x_period_still_hv) | node x 0.008–0.038 mV peak to peak and the period's spread about its trend 0.018–0.077% at tt, slow, fast, sf, ff_rhigh and at 1.89 V, 27 and 125 °C at tt, slow, fast (limits 1 mV, 0.25%); fs and the other crossings ≤ 0.054 mV, ≤ 0.11%; the bias before issue 37's Cx: up to 567 mV and 3.08% | CI run of eacf9a2 (the same in `signoff sim signoff/olispan.toml dco_bias` runs, build/signoff/b37-fix, b37-bias-x; b37-pre before) | schematic |
| band span of each header code | 1.52–1.55× tt; 1.48–1.55× slow; 1.49–1.52× fast | the same runs | schematic |
| fine LSB; fine gain ratio over the bands used | 0.290 MHz and 1.35 at tt; 0.325 and 1.21 slow; 0.291 and 1.47 fast | the same runs | schematic |
| drift after a code change, 100 ns to 2 µs (F4) | **+0.57** LSB tt, **+0.36** slow, **−2.11** fast (plan ±0.1): not met with the Vgs/R bias (pending dco-drift-f4); its run has no device bypass | the same runs | schematic |
| DCO and bias power, band 0 near 1000 MHz | 5.93 mW tt, 4.83 slow, 4.76 fast (plan ≤ 8) | the same runs | schematic |
| end codes at −40 and 125 °C (x_range_low, x_range_high, x_range_low_w12, x_range_high_w12) | slow and fast at −40 and 125 °C: lowest 736.4 MHz (fast, −40 °C; limit ≤ 796), highest 1835.5 (slow, −40 °C; ≥ 1000); with wire 1.2: 490.3 and 1025.9 MHz | CI run, bench `dco_ends` | schematic |
| header pick holds every target of 796–1000 MHz (x_cover, x_cover_w12) | wire 0.25: least margin 59.6 MHz over slow and fast at −40 and 125 °C; 32.3 MHz over tt and the five crossings too (build/signoff/dev-ends-all); wire 1.2: gaps, down to −271.4 MHz at fast, −40 °C (pending x_cover_w12) | CI run, bench `dco_ends`; dev-ends-all | schematic |
| carrier held after acquisition (x_hold) | **−7.87%** tt, **−9.13%** slow, **−7.81%** fast (limit ≥ 0; pending x_hold): the least distance by which the 800 and 1000 MHz carriers' triangle stays inside fine 8..247 of the header and band acquired at one of −40/125 °C × 1.71/1.89 V or 27 °C, 1.8 V, read at every other point; with the bias settled at 1.89 V since issue 37 (its limit cycle had slowed the ring there by 3–8%) (note dco-hold-drift) | CI run of eacf9a2, bench `dco_hold` | schematic |
| duty cycle (duty) | over 10 mismatch samples at each corner, each wire estimate at the header, band and fine its own search picked (fine trimmed to 1000 MHz), wire 0.25 / wire 1.2: 50.2–51.1 / 50.7–51.1% tt; 49.3–50.0 / 49.3–49.9% slow; 49.0–50.0 / 50.5–50.9% fast (wire 1.2 at header 2's slowest code, 1216–1243 MHz: no code of header 1 reaches 1020 MHz there, pending x_cover_w12); 50.6–51.3 / 51.1–51.6% sf; 50.0–50.6 / 50.3–50.8% fs (limit 45–55; the row takes the wire farther from 50%); out rests at vdd with en low (note dco-duty-vv) | CI run, bench `duty` | schematic |
| duty at the crossings | 49.6–51.7% at ss, 1.71 V, −40 °C and ff, 1.89 V, 125 °C, both wire estimates, two mismatch samples each | h-duty-cold_ss, h-duty-hot_ff (note dco-duty-vv) | schematic |
| divider count errors (F6) | 0 count errors at every corner with the landed DCO's header legs (80, 170 units; not rerun with this issue's DCO): 172 counts over 352.1–1400.2 MHz and 455.6 MHz at 125 °C (tt); 175 over 358.6–1334.3 MHz (slow); 167 over 384.0–1550.8 MHz and 577.3 MHz at ff, 1.89 V, 125 °C (fast); the DCO read in the same run sets each range | `signoff sim signoff/olispan.toml divider --corner tt,slow,fast` of this issue (build/dev/div) | schematic |
| TDC tap, span, stop after REF | 25.5 ps, 2.25 ns, 0.57 ns at tt (nominal); 33.2 ps, 2.92 ns, 0.76 ns slow; 19.8 ps, 1.74 ns, 0.44 ns fast | bench `tdc`: v-tdc (tt), v-tdcmc-slow, v-tdcmc-fast | schematic |
| TDC INL fundamental with mismatch (F8) | 0.036, 0.039 tap tt; **0.033, 0.044** tap slow; **0.031, 0.048** fast (two fixed-seed samples each; plan ≤ 0.03; pending tdc-inl) | bench `tdc --samples 2`: tt run h-tdc/tt-mc of this issue (an earlier working tree, folder not kept), v-tdcmc-slow, v-tdcmc-fast | schematic |
| refbuf dither step over the TDC tap (G9) | 0.753 tt, 0.733 slow, 0.714 fast; at the crossings 0.774 (ss −40 °C), 0.762 (ff 125 °C), 0.773 (ff 1.71 V 125 °C), 0.733 (ss, passives low), 0.714 (ff, passives high) (plan 0.70–0.80) | bench `refbuf`: h-ref-tt, h-ref-slow, h-ref-fast, h-ref-cold_ss, h-ref-hot_ff, h-ref-hot_ff_lv, h-ref-ss_rlow, h-ref-ff_rhigh (note refbuf-dither-step) | schematic |
| logic bench (logic_bench) | 0 failures over 25 cases (and 3 listed cases on a wide fine bank's tables: 1 listed miss, acq_wide_tt's lock in 14.52 µs against 14; 11 K̂dco verdicts of 12 missed, listed; each acquisition case's two verdicts counted), the 40-bit d_cosim word and the Verilator lint (0 warnings): R1 (−0.000 and −0.268 ppm), R3 (2341 divider cycles, 0 count errors), R5 (3.51 MHz against 3.34 from L(z) with the bench's 5% gain error, worst 0.28 dB), lock, decoder; F13's ½ UI (ε − per/2 = −0.5 tap at N = 20) and MASH (Σ moduli over 256 div cycles 5088; the sequence a textbook MASH 1-1 two div cycles on, 0 mismatches); F9 (47% duty: g +0.12%, 64 taps −0.04%); LMS at N = 19.5 with dither on (g −0.25%, −0.02% with a drift ramp, −0.19% after τd steps; gd −14%); F10 walk (R from ½ to 0 in 31 cycles, every word within 1 tap of per/2); F11 alias, stuck and zero TDC word, stopped DCO, fine on a rail; acquisition from reset on the landed DCO's dco bench tables at tt, slow, fast (this DCO's tables: pending dco-tables-logic), N = 20 and 16.5: lock in 12.8–13.7 µs, readings within 0.20 MHz; K̂dco against the table's slope at the lock code −10.7 to −1.3% (G6, limit 3%: kinv_misses, listed, pending logic-kdco-lock-code), and on the wide fine bank's tables (acq_wide_tt, _slow, _fast: listed misses) −8.8 to −17.7%; no reachable band flagged (CAUSE 1 at 4.7 µs, CAUSE 2 at 10.5 µs); refused N; the logic's [[fault]] caught by signoff (faults PASS); `make planted`: 19 planted faults, 0 missed (a run on 912a325) | CI run, bench `logic` (Icarus; behavioural blocks: 47% duty, 5% Kdco-hat error, TDC tap tables, tests/cases/) | RTL |
| reset test (logic_reset) | 0 unknown outputs, with every clock running and with ckr and div absent through reset and 1 µs after; every register read known | CI run, bench `reset` (Icarus) | RTL |
| logic's one-cycle path (F3) | setup slack **−0.197 ns** at ss_100C_1v60 (the TDC word to the integral step's select, 18.73 ns; +0.360 ns on the commit before, as ABC's mapping moves by about 0.5 ns), +6.043 ns at ff_n40C_1v95 (ckr 18.7 ns, div 7.0 ns with the MASH over two cycles, pclk 10 ns, 5% derate); hold +0.072, +0.018 ns; the TDC word to fine 18.23 ns at slow (slack +0.295); recovery −90.3 ns (reset nets unbuffered before placement); flow_setup pending with these figures | `make sta` as the CI run's logic bench prints it (Yosys, ABC without rewriting, OpenSTA; no wires, ideal clocks; note logic-timing) | synthesis estimate |
| CI time | **83 minutes** wall on 8 cores, green (SIGNOFF OPEN for both configurations: every failed row on the pending list; faults 2 of 2 passed), 548.8 CPU minutes for make test (exact), largest process 2.2 GB; by bench, CPU, then the longest run's wall against its hang guard: loop 333.5, 78.1 of 108 minutes (fast); model 65.4, 16.9 of 30 (tt); dco 46.7, 22.0 of 70; duty 36.4, 9.5 of 30; dco_hold 26.6, 10.9 of 40; dco_bias 9.5, 1.4 of 5; logic 7.4, 4.6 of 20; dco_ends 6.5, 2.6 of 30; reset 0.0 of 5. The loop bench and the model ran past half their guards (.ci/run marks them). The loop bench ran from minute 0.6 to 78.7 of make test; at fast, S took 55.9 minutes from minute 10.2 of the bench, and T1 and T2, started at minute 44 after their preset reads, ended it. The block benches, which CI does not run, have guards at about twice one tt run's wall (build/signoff/m-* of an earlier issue): divider 30.8 minutes (guard 65), tdc_offset 13.1 (30), refbuf 12.1 (25), tdc 11.6 (25), retime 1.3 (5). Over the plan's 60 minutes (pending ci-time). A 2-core machine cannot land this CI (design review H7): make test needs about 490–600 CPU minutes, over twice the ~220 that two cores give in CI's 120 | .ci/run on a clean clone of eacf9a2 with a copy of ../shared beside it, an empty HOME, nothing else on the machine | — |

The model's agreement with the transistors (agree_phase, agree_freq) and the
logic's flow are not built yet; signoff/pending lists them and every other
open item. docs/plots/lock_tt.png
is run S's transient at tt from the CI run of 918cd27 (benches/plot_lock.py; `make lock`
redraws it); docs/plots/fstep_tt.png is run F's from `make fstep`
(benches/plot_fstep.py), a run made before this commit's last changes to
the fits and re-measured with its script. docs/plots/model_tt.png is the
model bench's lock from reset, closed-loop transfer and spur sweep at tt
(benches/plot_model.py on run build/mf_tt of this issue; `make model`
redraws it).

## The loop model

model/ holds the loop model: event-driven over the REF, ref, DCO, divider,
ckr and pclk edges (model/loop/loop.cpp), with olispan_ctrl itself
Verilated from rtl/ and stepped on its own clocks. The analog blocks come
from one table a corner (model/loop/table.hpp), which the model bench
measures in short decks of its own through the corner's models and the
seven blocks' netlists (benches/model_fit.py, benches/noise.py):

- DCO: each header code's base period and each band and fine bit's
  relative weight, the period linear in the bits (headers 0 and 1 measured
  bit by bit, 2 and 3 sharing header 1's fine weights), duty, the settling
  after a header step; white and flicker FM from the noise estimates;
- TDC: each flop's effective sampling position for a rising and a falling
  DCO edge, the chain's switching delay less that flop's threshold for the
  edge it sees, one fixed-seed mismatch sample (seed 1); the logic's own
  decoder reads the word;
- refbuf's delay and dither steps, its jitter estimate; the divider's delay
  (its modulus read three DCO periods before the end of a count); retime's
  delay and the DCO edge that clocks ckr; the code pins' delay.

Two stand-ins, stated: the DCO decks hold vbp at its operating-point value
through a bench switch and 10 nF while they read the settled period of
each code (benches/model_dco.sp; the header step's settling comes from a
deck of its own without the hold), and the model starts the ring 10% slow,
settling with that time constant, an assumption not measured (it only
moves the first microsecond, which the sequencer's bias wait covers). The
model bench has not been run at the crossing corners.

`olmodel TABLE MODE` runs lock from reset, the closed-loop transfer from a
REF phase modulation, spread, spur and jitter records; benches/loop.py's
`model` mode runs them side by side and prints the model rows. Noise figures
are estimates (impulse sensitivity from 27 charge kicks in one transient and
.noise at 24 frozen points of the cycle for the DCO; .noise at the
threshold for refbuf).

## Commands

    make          # builds the measurement tool, the loop model and the logic
    make smoke    # seconds: the kit check and the d_cosim smoke deck (a 40-bit word through ngspice's Icarus link)
    make test     # smoke, known-answer tests, then signoff run on each configuration in signoff/ (olispan.toml last; its benches include the logic bench and the reset test)
    make model    # the model bench at tt (its own fits, the noise estimates, the loop model) and docs/plots/model_tt.png
    make lock     # run S of the loop bench at tt and docs/plots/lock_tt.png
    make fstep    # run F of the loop bench at tt (N steps by 1/16) and docs/plots/fstep_tt.png
    make loop     # the loop bench (fits, S, T1, T2) at tt, slow and fast, as CI runs it
    make blocks   # the block benches (tdc, divider, refbuf, retime) at tt, slow and fast
    make timing   # one reference cycle of the whole transistor deck, tt and fast (R11)
    make behav    # the first loop: every analog block behavioural, tt
    make sta      # the logic's one-cycle path: Yosys mapping and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, setup and hold slack
    make planted  # the logic bench against 19 faults planted in copies of rtl/ (the review's five among them)
    make tables   # minutes: the sizing tables (gm/ID, inverter delay) at seven corners in build/tables/ and their reader build/tools/oltable
    make crossings  # each block's shortest bench once at the crossing corners (ss cold, ff hot, ff hot at 1.71 V, passives against the transistors); build/crossings/results.md

.ci/run installs what these need (apt packages included) and runs `make test`
on a clean clone; it prints each bench's CPU minutes, the wall time and
signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`); `make test` ends with `signoff run signoff/olispan.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. What is
not met yet stands in signoff/pending, which CI prints.
