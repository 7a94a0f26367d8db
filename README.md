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
| measurement library (C++) and its known-answer tests | model/ |
| sizing tables (benches/tables.py) and their reader (C++) with its known-answer tests | tools/ |
| sign-off configuration and open items | signoff/ |
| review table, notes, interfaces | docs/ |

## Results

The DCO, bias, output stage and refbuf changed in this issue (the DCO over
-40 to 125 C); the table's rows that quote the DCO, duty, refbuf and the loop
are still the landed design's (CI run of 912a325) unless they say otherwise.
This issue's block runs (`signoff sim signoff/olispan.toml BENCH --corner C`,
folders under build/signoff/, schematic):

| figure | value | run |
|---|---|---|
| range, overlap (dco) | 617.6-2412.4 MHz tt, 549.9-1974.2 slow, 746.1-3174.0 fast; band overlap 60.9, 60.3, 61.3% | dev-dco3 |
| f(125 C)/f(-40 C) at the lock codes (dco_tempco, dco_tempco_796) | 0.973-1.107 at 1000 MHz and 0.944-1.132 at 796 MHz over tt, slow, fast (limits 0.82-1.22) | dev-dco3 |
| header step, f 0.5 us after against 0.8 us (dco_hdr_settle) | within 0.004-0.024% (limit 0.5%) | dev-dco3 |
| end codes at -40 and 125 C, wire 0.25 (x_range_low, x_range_high, x_cover) | 493.9-3172.7 MHz over slow, fast, tt and the five crossings; every target of 796-1000 MHz inside the picked header's bands, least margin 32.3 MHz (ff, 1.89 V, -40 C, passives high); with wire 1.2 gaps remain (pending x_cover_w12) | dev-ends-all |
| duty, both wire estimates' headers | 49.4-51.7% over tt, slow, fast, sf, fs and ss -40 C, ff 125 C, two mismatch samples each (limit 45-55); out rests at vdd with en low | h-duty-* (note dco-duty-vv) |
| refbuf dither step over the TDC tap | 0.753 tt, 0.733 slow, 0.714 fast, 0.774 ss -40 C, 0.762 ff 125 C, 0.773 ff 1.71 V 125 C, 0.733 ss passives low, 0.714 ff passives high (plan 0.70-0.80) | h-ref-* (note refbuf-dither-step) |
| loop at tt, runs S, T1, T2 | settle 0.310 us, 16.7 ppm, 0 count and 0 sign errors, 9.08 mW (before the output stage and refbuf of this commit); run S again with this commit's DCO and the new end rule: settle 0.310 us, 21.6 ppm, ended at 1.649 us, 32.3 CPU minutes | dev-loop-tt, dev-s-tt |

Every figure below is a **schematic** figure: no block is drawn or extracted
yet. "CI run" is `signoff run signoff/olispan.toml` as CI runs it (make test,
.ci/run on a clean clone of commit 912a325); a block bench's figures come
from `signoff sim signoff/olispan.toml BENCH --corner C` runs of this issue,
named by their folder under build/ (`make blocks` repeats them).

| figure | value | run | kind |
|---|---|---|---|
| lock at tt (lock_tt) | **0.310 µs** (limit 1.5): closed at REF edge 11, 0.305 UI from its final phase; the lock detector's phase rule held from 0.668 µs; run ended at 1.668 µs | CI run, bench `loop`, run S at tt: behavioural DCO and divider fitted at tt, refbuf, TDC and retime as transistors, logic co-simulated, N = 19.875 | schematic |
| lock at every corner (lock_all) | tt 0.310 µs, slow **0.310 µs** (closed 0.267 UI off, phase rule from 0.710 µs), fast **0.310 µs** (closed 0.278 UI off, phase rule from 0.688 µs) | CI run, bench `loop`, run S at each corner | schematic |
| frequency over the 1 µs hold (lock_freq) | 19.2 ppm tt, 2.0 slow, 13.0 fast (limit 100) | the same runs | schematic |
| divider counts (lock_count) | **0** count errors at tt, slow and fast: T1 19 divider cycles (moduli 15–17), T2 19 (moduli 20) at each corner | CI run, bench `loop`, runs T1 (N = 15.875) and T2 (N = 20), every block as transistors | schematic |
| correction sign (lock_sign) | **0** sign errors at tt, slow and fast over each run's ten closed cycles; every T run on its first try: open loop before closing +0.078 (T1) and +0.168 MHz (T2) from N·f_ref at tt, +0.038 and −0.120 at slow, +0.030 and −0.008 at fast; closed −0.192, −0.200, −0.186 UI from the lock phase (T1, placed for −0.15) and +0.105, +0.103, +0.125 UI (T2, placed for +0.15) at tt, slow, fast | the same runs | schematic |
| analog power at 1000 MHz (power) | **7.30 mW** at tt over T2's ten closed cycles at N = 20 (limit 25); 7.10 slow, 7.93 fast (not judged there) | CI run, run T2 | schematic |
| loop bench cost | wall from the bench's start: tt 30.9, slow 26.4, fast 37.4 minutes; S 26.8 min tt (57.7 points/ns, 4.36 iterations/point), 22.4 slow (49.7, 4.15), 33.3 fast (69.7, 5.13), each to ~1.7 µs; T1 and T2 19.0 and 19.2 min tt, 16.9 and 16.9 slow, 24.9 and 26.0 fast, after preset reads of 1.3–3.2 minutes, at nice 10 (notes loop-s-cost, ci-loop-time-limit); the bench's REF counter fell behind in S at tt (50 rows; the trace is indexed by time, note loop-trace-ref-count) | CI run, bench `loop` (cost_* figures, folder times) | — |
| run F, step of N by 1/16 (F12) | peak 0.351 UI against the moduli the logic applied (written at 0.326 µs, applied 80 ns later); from a 50 ps-ceiling deck whose TDC reads 4% slow | `make fstep` at tt, re-measured with the final script (build/signoff/fstep); the plot is docs/plots/fstep_tt.png | schematic |
| output range, all codes (range_low, range_high) | 635–2156 MHz at tt; 648–1820 slow; 696–2633 fast (limits ≤ 796, ≥ 1000) | CI run, bench `dco` at tt, slow, fast, wire 0.25 C_min a node | schematic |
| range with wire 1.2 C_min a node (F5) | 439–1225 MHz at tt; 449–1034 slow; 477–1515 fast (met; note dco-range-w12) | the same runs | schematic |
| band overlap (band_overlap) | 65.6% tt, 68.2% slow, 64.0% fast (limit ≥ 25) | the same runs | schematic |
| header steps (F5), band 0 at mid fine | 1.50, 1.26, 1.07 at tt; 1.42, 1.12, 1.04 slow; 1.52, 1.31, 1.17 fast (legs 106, 80, 170 units) | the same runs | schematic |
| band span of each header code (F5) | 1.52–1.57× tt; 1.55–1.56× slow; 1.48–1.53× fast | the same runs | schematic |
| fine LSB; fine gain ratio over the bands used | 0.416 MHz and 1.52 at tt; 0.421 and 1.48 slow; 0.362 and 1.51 fast | the same runs | schematic |
| drift after a code change, 100 ns to 2 µs (F4) | −0.037 LSB tt, −0.006 slow, −0.028 fast (plan ±0.1): met; its run has no device bypass (note dco-bypass-wander) | the same runs | schematic |
| DCO and bias power, band 0 near 1000 MHz | 3.55 mW tt, 3.56 slow, 3.90 fast (plan ≤ 8) | the same runs | schematic |
| duty cycle (duty) | over 10 mismatch samples at each corner, at the codes each sample's search judged (fine trimmed to 1000 MHz): 49.2–50.3% tt, 48.4–50.0% slow, 48.7–50.2% fast, 48.5–49.5% sf, 49.6–51.2% fs (limit 45–55); every run from a true operating point (note duty-fast-start) | CI run, bench `duty` | schematic |
| divider count errors (F6) | 0 count errors at every corner with the header legs of this commit (80, 170 units): 172 counts over 352.1–1400.2 MHz and 455.6 MHz at 125 °C (tt); 175 over 358.6–1334.3 MHz (slow); 167 over 384.0–1550.8 MHz and 577.3 MHz at ff, 1.89 V, 125 °C (fast); the DCO read in the same run sets each range | `signoff sim signoff/olispan.toml divider --corner tt,slow,fast` of this issue (build/dev/div) | schematic |
| TDC tap, span, stop after REF | 25.5 ps, 2.25 ns, 0.57 ns at tt (nominal); 33.2 ps, 2.92 ns, 0.76 ns slow; 19.8 ps, 1.74 ns, 0.44 ns fast | bench `tdc`: v-tdc (tt), v-tdcmc-slow, v-tdcmc-fast | schematic |
| TDC INL fundamental with mismatch (F8) | 0.036, 0.039 tap tt; **0.033, 0.044** tap slow; **0.031, 0.048** fast (two fixed-seed samples each; plan ≤ 0.03; pending tdc-inl) | bench `tdc --samples 2`: tt run h-tdc/tt-mc of this issue (an earlier working tree, folder not kept), v-tdcmc-slow, v-tdcmc-fast | schematic |
| refbuf dither step over the TDC tap (F14) | 0.629 tap at tt (run v-refbuf); 0.613 slow and 0.627 fast in this issue's refbuf runs of an earlier working tree (folders not kept) (plan 0.5–0.7) | bench `refbuf`: v-refbuf (tt) | schematic |
| logic bench (logic_bench) | 0 failures over 25 cases, the 40-bit d_cosim word and the Verilator lint (0 warnings): R1 (−0.000 and −0.268 ppm), R3 (2341 divider cycles, 0 count errors), R5 (3.51 MHz against 3.34 from L(z) with the bench's 5% gain error, worst 0.28 dB), lock, decoder; F13's ½ UI (ε − per/2 = −0.5 tap at N = 20) and MASH (Σ moduli over 256 div cycles 5088; the sequence a textbook MASH 1-1 two div cycles on, 0 mismatches); F9 (47% duty: g +0.12%, 64 taps −0.04%); LMS at N = 19.5 with dither on (g −0.25%, −0.02% with a drift ramp, −0.19% after τd steps; gd −14%); F10 walk (R from ½ to 0 in 31 cycles, every word within 1 tap of per/2); F11 alias, stuck and zero TDC word, stopped DCO, fine on a rail; acquisition from reset on the dco bench's tables at tt, slow, fast, N = 20 and 16.5: lock in 12.8–13.7 µs, readings within 0.20 MHz; no reachable band flagged (CAUSE 1 at 4.7 µs, CAUSE 2 at 10.5 µs); refused N; the logic's [[fault]] caught by signoff (faults PASS); `make planted`: 19 planted faults, 0 missed (a run on 912a325) | CI run, bench `logic` (Icarus; behavioural blocks: 47% duty, 5% Kdco-hat error, TDC tap tables, tests/cases/) | RTL |
| reset test (logic_reset) | 0 unknown outputs, with every clock running and with ckr and div absent through reset and 1 µs after; every register read known | CI run, bench `reset` (Icarus) | RTL |
| logic's one-cycle path (F3) | setup slack **−0.197 ns** at ss_100C_1v60 (the TDC word to the integral step's select, 18.73 ns; +0.360 ns on the commit before, as ABC's mapping moves by about 0.5 ns), +6.043 ns at ff_n40C_1v95 (ckr 18.7 ns, div 7.0 ns with the MASH over two cycles, pclk 10 ns, 5% derate); hold +0.072, +0.018 ns; the TDC word to fine 18.23 ns at slow (slack +0.295); recovery −90.3 ns (reset nets unbuffered before placement); flow_setup pending with these figures | `make sta` as the CI run's logic bench prints it (Yosys, ABC without rewriting, OpenSTA; no wires, ideal clocks; note logic-timing) | synthesis estimate |
| CI time | **45 minutes** wall on 8 cores (make test 45.5; aim 45, ceiling 60), 285.8 CPU minutes for make test (exact); sampled by bench: loop 217.3 (three corners), dco 31.8, duty 24.1, logic 6.0; verdict SIGNOFF OPEN: 12 of 23 rows met, every failed row on the pending list (the model's rows, agreement with the model, the flow), faults 1 of 1 passed; olispan_dco SIGNOFF OPEN. The run before it (9ec6031) took 62 minutes on a slower machine (dco 38.5 and duty 27.4 CPU minutes for the same decks) and failed on run S at slow (note gain-seed-latency) | .ci/run on a clean clone of 912a325 | — |

Rows of the model (bandwidth, peaking, lock time, jitter, spread, spur),
the model's agreement with the transistors and the logic's flow are not built
yet; signoff/pending lists them and every other open item. docs/plots/lock_tt.png
is run S's transient at tt from the CI run of b47f327 (benches/plot_lock.py; `make lock`
redraws it; not redrawn from 912a325's run); docs/plots/fstep_tt.png is run F's from `make fstep`
(benches/plot_fstep.py), a run made before this commit's last changes to
the fits and re-measured with its script.

## Commands

    make          # builds the measurement tool and the logic
    make smoke    # seconds: the kit check and the d_cosim smoke deck (a 40-bit word through ngspice's Icarus link)
    make test     # smoke, known-answer tests, then signoff run on each configuration in signoff/ (olispan.toml last; its benches include the logic bench and the reset test)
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
