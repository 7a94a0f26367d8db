# Olispan review table

Each finding of the Olispan design review (R1–R11), and each case of the
second review of the plan, with the test or run that covers it and its
result. "Pending" names the part that will cover it; that part stands in
signoff/pending. Every figure here is a schematic figure (no block is drawn
yet) unless it says model; block-bench figures come from `signoff sim` runs
of the named bench (`make blocks` repeats them), loop figures from the CI run
of `signoff run signoff/olispan.toml` quoted in the README.

## Design review, R1–R11

| finding | test or run | result |
|---|---|---|
| R1 predicted-phase sign | logic bench (tb/run_bench.sh), ideal DCO at N = 19.25 and 19.96875: φe constant, frequency from DCO edges against N·f_ref; loop bench, settling run: freq_err_ppm from DCO edges against the ideal N × 50 MHz timeline | logic bench (CI run of 912a325; behavioural DCO at 47% duty, TDC with an INL table): −0.000 and −0.268 ppm, φe within 0.0002 and 0.039 UI peak to peak (logic RTL); loop: see the README's lock_freq |
| R2 DCO range over PVT | dco bench (benches/dco.sp): header legs, every band at fine 0 and 255, wire 0.25 and 1.2 C_min, tt, slow, fast (runs h-dco2-tt, -slow, -fast of issue 6, header legs 106/80/170 units) | wire 0.25: 635–2156, 648–1820, 696–2633 MHz at tt, slow, fast; wire 1.2: 439–1225, 449–1034, 477–1515 MHz: met with both loads (note dco-range-w12) |
| R3 divider reload floats against ckr | logic bench: divider start offset swept over 20 ns in 0.5 ns steps at N = 19.875; loop runs T1 and T2: transistor divider's counts against the moduli the logic set | logic bench (CI run of 912a325): 40 offsets, 2341 divider cycles, 0 count errors; T1/T2: see the README's lock_count |
| R4 whole N: mid-period lock, retime aperture, LMS drift | retime bench (benches/retime.sp): REF swept ±50 ps in 1 ps steps about the aperture, then bisected, at tt, slow, fast; the ½ UI offset in rtl/phase_error.sv; logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): case half (N = 20: ε against per/2), case lms (g updated only while frac N ≠ 0, zero-mean regressors); the model bench's spur and jitter records (660 and 600 µs at whole and half N, LMS on) |  three stages: τ = 29.1, 34.0, 21.3 ps; MTBF 10^8.6, 10^2.3, 10^19.6 years at tt, slow, fast (limit 10 years at slow); half: ε − per/2 = −0.5 tap, no word over 2 taps off; lms: g within −0.25%, −0.02% (a drift ramp) and −0.19% (τd stepped) of the TDC's true step; model: locked at the start and the end of every record at tt, slow and fast, at N within 1/4096 of whole and half numbers (spur row: see R9) |
| R5 latency in L(z) | logic bench: closed phase path's \|H\| against L(z) with z⁻² at 0.5–4.5 MHz | logic bench (CI run of 912a325; the DCO's gain 5% above Kdco-hat): worst difference 0.28 dB against L(z) with that gain error; −3 dB at 3.51 MHz measured, 3.34 MHz from L(z) with the error (3.08 MHz ideal) |
| R6 acquisition resolution and capture | the sequencer (rtl/sequencer.sv): readings of a modulus-8 divider count over 32 cycles and the TDC's phase advance over 16, header from the slowest, band by successive approximation and its neighbour, Kdco-hat from fine 0 against fine 128, the preset checked within 2 MHz before the loop closes; logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): cases acq_tt, acq_slow, acq_fast (the dco bench's tables; N = 20 and 16.5), noband; model bench: lock from reset at N = 15.92, 19.875 and 20 at each corner (benches/loop.py model) | lock 12.8–13.7 µs after reset (plan 14), readings within 0.17 MHz of the table, no code faster than the chosen header's band 0 at fine 0, frequency within 2.1 ppm; noband: CAUSE 1 (target above every header) at 4.7 µs, CAUSE 2 (no band reaches it) at 10.5 µs, the loop open, APB answering (notes acq-readings); model: 12.9–14.5 µs worst of three N over tt, slow, fast (make model, build/signoff/model-sf; limit 30) |
| R7 fine headroom, range extension | loss of lock when fine sits within 8 LSB of a rail for 64 cycles (rtl/lock_detect.sv), logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run) case lol_rail; divider bench (benches/divider.sp): 30 words changing every cycle, 8–31 with both 15/16 crossings and bit 4 after short counts, from 0.8x the lowest to 1.2x the highest frequency acquisition visits at the corner (F6; run build/dev/div of this issue, header legs 80/170); loop run T1 at N = 15.875; the model's spread run is pending | divider bench: 0 count errors at tt, slow and fast (172, 175, 167 counts judged); T1: 0 count errors at every corner (CI of b47f327); lol_rail: loss after 64 cycles on the rail (cause rail); fine headroom (model) pending |
| R8 fine LSB against DCO power | dco bench: fine_lsb_mhz, power_mw (runs h-dco2-tt, -slow, -fast) | LSB 0.416, 0.421, 0.362 MHz at tt, slow, fast; DCO and bias 3.55, 3.56, 3.90 mW near 1000 MHz |
| R9 TDC errors as spurs | model bench: spur over 19 N (within 1/4096 of 16–20 and of 16.5–19.5, 19.875, 20), dither on and off, TDC from one fixed-seed mismatch sample with each flop's threshold for the edge it sees; the reference dither (rtl/dither.sv, on by default) and its LMS-tracked size gd (rtl/lms.sv) are in the phase error; tdc bench INL with two fixed-seed mismatch samples (F8) | tdc bench, nominal: INL 0.074 tap, fundamental 0.0085 tap at tt (run v-tdc); with mismatch: fundamental 0.031–0.048 tap over tt, slow, fast (over the plan's 0.03, pending tdc-inl); model: −31.5 dBc tt, −30.8 slow, −35.3 fast near whole N, dither on (limit −35; pending spur: the TDC's flop and the per-tap table; note model-first-rows) |
| R10 agree_freq measured quantization | logic bench and the first loop (`make behav`) with the step N 19.875 → 20 | the finding's premise fails: the step peaks at 0.52 UI with this filter and latency and slips cycles (note "loop-freq-step-slips"); agree_freq pending |
| R11 the whole transistor loop in CI | run `timing` of benches/loop.py (`make timing`): one reference cycle of the whole transistor deck; run `stiming`: the settling run's deck | whole deck: 164 s a cycle at tt, 217 s at fast (sparse solver, shared machine), so the settling run uses the behavioural DCO and divider; its deck: 116 s a cycle, 61 s with KLU, 44 s with trtol kept at 7 (note "loop-settling-cost") |

## Second review of the plan (cases 1–4)

Entered here, in the project's review table, rather than in a separate file.

| case | held for the plan? | status |
|---|---|---|
| 1 at whole N the loop can lock on the TDC's wrap and in retime's aperture | yes: R stays wherever the spread left it, and R = 0.5 puts the target R + ½ on a DCO edge | fixed: R is walked to 0 by at most 1/64 UI a cycle when N is whole (rtl/phase_error.sv); logic bench case walk (F10 below) |
| 2 the start-up sequencer needs a clock only a running DCO gives | yes, for the plan as written | fixed in the circuit and logic: the DCO has a base header leg that is always on, so every header code oscillates (spice/dco.spice), and reset drives en high with the preset header (rtl/olispan_ctrl.sv; the reset test shows en = 1 in reset); the model's stop on en low is for the model (pending, part model) |
| 3 the spur row judged on a TDC without mismatch; INL budget | yes: a sinusoidal INL of amplitude A gives 20·log(πA/T); 0.1 tap at slow (3.3 ps) is −39.6 dBc, not −50 | still open and listed (review2-case3): the model must take its TDC tables from fixed-seed mismatch runs; the tdc bench's mismatch samples show a fundamental of 0.02–0.03 tap |
| 4 at half-integer N, dither across the wrap makes the LMS run away | checked by the logic bench's case lms (N = 19.5, dither on) | fixed: the LMS updates g with the measured reading g·ε less its running mean (rtl/lms.sv); at N = 19.5 with dither on g and gd converge (g within 0.5% at N = 19.5 + 1/128, gd −14% at N = 19.5 against the case's 25%); the plan's gd sign is reversed (note lms-gd-sign) |

## Review of the first landing, F1–F16

The findings of the Olispan design review, part "Review of the first
landing". Block-bench figures are from `signoff sim` runs of this issue
named in the README's results (schematic); loop figures from the CI run the
README names. Findings of the logic (F3, F9 to F13) are covered by the
logic issue ("Logic complete"): the logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run) and `make sta`.

| finding | test or run | result |
|---|---|---|
| F1 TDC word garbled by d_cosim's 32-bit ports | the word crosses in four 32-bit ports (benches/cosim/loop_top.sv) in every loop deck; the bench top prints XCHECK on any x or z logic input after REF's first edge and benches/loop.py fails the run on it; g from the words (rtl/gain_est.sv), the loop closes only once g is valid (loop_on = loop_en and g_ok); the 40-bit case tests/cases/cosim in the logic bench's script and the smoke deck; run S at every corner | logic bench 0 failures, the 40-bit word arrives whole; S: see lock_tt and lock_all in the README |
| F2 CI took 94 minutes | TDC chain gated by REF (tdc bench gate_stop_ns, stopped_dn_edges); fits in parallel, each block delay once, header fits only as the rule asks, the band sweep in four decks; S starts as soon as its fit is done and runs at full priority, the T runs at nice 10; S's deck at vntol 0.1 mV and abstol 0.1 nA and the lock indicator over 16 cycles (note loop-s-cost); T decks that start settled and serve as their own probes, ending ten cycles after the loop closes (note loop-t-bias-settle); the loop bench prints cost_<run>_minutes, points a nanosecond and iterations a point; .ci/run prints each bench's CPU and the wall time | met: CI of b47f327 took 42 minutes on 8 cores (268.6 CPU minutes), the loop bench 32.0, 28.8 and 38.4 minutes at tt, slow and fast (note ci-loop-time-limit) |
| F3 one-cycle logic path | `make sta` (tb/sta.sh; the logic bench prints it): Yosys mapping, OpenSTA at ss_100C_1v60 and ff_n40C_1v95, ckr 18.7 ns, 5% derate, no wires; the restructure and three recorded attempts in note logic-timing | CI run of 912a325: setup slack **−0.197 ns** at slow (the word to the integral step's select; +0.360 ns on 9ec6031, ABC's mapping moves by about 0.5 ns), +6.04 ns at fast; hold +0.07, +0.02 ns; the word-to-fine path 18.2 ns at slow (slack +0.30), 5.2 ns at fast; recovery −90 ns with the reset nets unbuffered before placement (flow_setup and flow_hold stay pending with these figures) |
| F4 varactor bodies float | PMOS pull-up beside every varactor switch, bodies on vss (spice/dco.spice); dco bench drift_lsb (100 ns against 2 µs after a code change), its drift run without ngspice's device bypass (note dco-bypass-wander) | drift −0.037, −0.006, −0.028 LSB at tt, slow, fast with the landed bias (runs h-dco2-*; plan ±0.1): met then; with the Vgs/R bias of the temperature issue +0.64, +0.43, −2.15 LSB (build/signoff/dev-dco3): not met (pending dco-drift-f4) |
| F5 header barely tunes | header legs 106 (base, always on), 80, 170 units, vbp from a replica bias, vv decoupled; band unit shrunk; dco bench prints hstep1-3, span_h0-3, fine_gain_ratio, the range with wire 1.2 | steps 1.50/1.26/1.07 tt, 1.42/1.12/1.04 slow, 1.52/1.31/1.17 fast; top with wire 1.2 at slow 1034 MHz (runs h-dco2-*); see the README's DCO rows |
| F6 divider verified only at 0.6–1.35 GHz | divider bench: 0.8× the lowest to 1.2× the highest frequency that acquisition's codes give, from the DCO in the same run, both wire loads, and 125 °C at the low end (ff, 1.89 V, 125 °C at fast) | 0 count errors at tt, slow, fast with the header legs 80/170 (172, 175, 167 counts; up to 1400, 1334, 1551 MHz): run build/dev/div of this issue; see the README's divider row |
| F7 ten-cycle runs cannot fail on a stuck loop | T presets (word, bias voltages) read from the loaded DCO at the closing time; the T deck starts in the logic's reset state with those voltages, its open-loop part is its own probe and a run outside the bounds runs again once with word and REF moved; run fails if the open-loop DCO is over 0.5 MHz from N·f_ref; T1 −0.15 UI, T2 +0.15 UI; sign errors: a departure from the preset word that grows the error, a still word while the error exceeds two windows, a DCO period against the code; the transistor DCO decks run without device bypass (note dco-bypass-wander) | CI of b47f327: every T run on its first try, open loop within 0.17 MHz of N·f_ref, 0 count errors and 0 sign errors at tt, slow and fast (lock_count, lock_sign met); the planted reversed fine bank that must fail lock_sign is pending (faults) |
| F8 TDC INL of a perfect chain | clock spine with wire RC, mult=K beside every m=K, tdc bench with two fixed-seed mismatch samples at tt, slow and fast (`make blocks`) | INL fundamental over the plan's 0.03 tap at every corner (pending: tdc-inl; note tdc-inl-mismatch); the model's TDC carries one sample's thresholds and switching delays at each corner (model bench); its spur near whole N misses (R9) |
| F9 g from a doubled half period | per only from whole periods (rtl/tdc_decode.sv, first2 trees); logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): case duty (47% duty) and duty64 (a 64-tap chain, half its words on the falling-edge path) | measured g within −0.07% and −0.04% of the TDC's step (limit 0.5%) |
| F10 R parked at ½ | R walked to 0 by at most 1/64 UI a cycle when N is whole (rtl/phase_error.sv); logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): case walk (N from 20 − 1/64 to 20 with R = ½ at the switch) | R reached 0 in 31 cycles; after 100 cycles every word's ε within 1 tap of per/2 (mean −0.29 tap); lock held |
| F11 lock indicator trusts φe alone | rtl/lock_detect.sv: a cycle without a valid φe counts as out of the window, lock needs the div-edge count (256 ± 1 in 256 cycles, the first window 8 cycles after closing); the pclk watchdog (olispan_ctrl) holds lock low when ckr stops; logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): cases lol_alias, lol_tdc, lol_stop, lol_rail | alias at 20.875·f_ref: lock never rose; frozen and all-zero words: lock fell in 12 and 10 cycles; stopped DCO: the lock pin fell at 254 pclk cycles, STATUS LOCK 0 and CKR_STOP 1 at 257; rail: loss after 64 cycles |
| F12 the 1/8 step slips cycles | agree_freq's locked text steps N by 1/16; run F of the loop bench (`make fstep`) | see the README's fstep row; the model side of F is not built yet and F is not in CI (agree_freq pending) |
| F13 logic bench blind to three faults | logic bench (tb/run_bench.sh, Icarus; behavioural DCO at 47% duty and 5% Kdco-hat error, TDC with an INL table; a local run on the RTL of the logic issue's commit, repeated by its CI run): case half (ε ≈ per/2 at whole N), case mash (Σ moduli over 256 div cycles at N = 19.875), non-ideal blocks, case noband; tb/run_planted.sh plants fifteen faults in copies (the review's five among them: R's sign, α doubled, a cycle more of latency, the ½ UI offset removed, the MASH a div cycle late) and runs the case that must catch each; the logic's [[fault]] (tests/faults/logic_lms_sign.patch) in signoff | half −0.5 tap; mash 5088 (error 0) and the modulus sequence that of a textbook MASH 1-1 two div cycles on (0 mismatches in 256 edges); `make planted` (a run on 912a325, build/tb/planted): all nineteen plants caught (planted_missed = 0), the review's five by cases r1b, r5, r5, half and mash |
| F14 refbuf steps shrink at slow | transmission-gate dither switches; refbuf bench prints dither_step_tap | see the README's refbuf row |
| F15 duty bench off the operating point | header and band from the DCO table, fine trimmed to 1000 MHz in each sample; the bench prints hdr_sel, band_sel, fine_sel, f_mhz; its runs start from a true operating point (`.option gminsteps=0`) and the judged run from en low (note duty-fast-start) | see the README's duty row |
| F16 fresh machine trips on CI | .ci/run: numpy and matplotlib from apt, kit check and d_cosim smoke deck before anything long, HOME-free; `make lock` and `make fstep` targets | CI on a clean clone: see the README |

## Review of the lock and logic landings, G1–G17

The findings of the Olispan design review, part "Review of the lock and
logic landings", that the DCO issue (the DCO over the whole temperature
range, its header switched at the sources, every block at the crossings)
covers; G5–G8, G10 and G12–G16 are the acquisition issue's. Figures are
schematic; the README names each run.

| finding | test or run | result |
|---|---|---|
| G1 the DCO covers 796–1000 MHz only at the judged corners | a Vgs/R bias (spice/bias.spice: the reference device at its zero-tempco density, R of P+ poly and N+ diffusion so the current falls hot as the ring's own speed rises), note dco-bias-tempco; dco bench tc_1000 and tc_796 (f(125 °C) ÷ f(−40 °C) at the lock codes, rows dco_tempco, dco_tempco_796); the end-code bench dco_ends at slow and fast, each at −40 and 125 °C, both wire estimates (rows x_range_low, x_range_high, x_range_low_w12, x_range_high_w12) | see the README's DCO rows |
| G2 a header change throws the ring off | every leg's gate on vbp, each leg switched at its source (spice/dco.spice); dco bench header-step run: the header one code up and back, f 0.5 µs after each step against 0.8 µs after (row dco_hdr_settle, 0.5%) | see the README's header-step row |
| G3 the header rule and the range read different codes | the dco bench and dco_ends pick h(f) as the sequencer does (band 0 at fine 128 reaching 1.02 f) and dco_ends prints, for wire 0.25 and 1.2, h(1000), h(796) and the least margin of every target of 796–1000 MHz inside the pick's codes (rows x_cover, x_cover_w12) | wire 0.25: every target held at slow and fast, −40 and 125 °C, and at the five crossings, once header code 1 moved from 190 to 198 units (note dco-header-code1; at 190 slow −40 °C missed by 58.8 MHz); wire 1.2: gaps (pending x_cover_w12, note dco-header-w12: two header bits can't span the spread with wire 1.2) |
| G4 duty judged at header 0 only | stage 1 of the output buffer on vdd, AC-coupled from n3 and held at its own trip point, stopped with the ring (spice/dco.spice, note dco-duty-vv); the duty bench judges the header the sequencer's rule picks at wire 0.25 and at 1.2, each with its mismatch sample | see the README's duty row |
| G6 K̂dco the chord of fine 0..128 | logic bench acq cases print K̂dco against the table's slope at the lock code (kinv_ok, 3%), also on a wide fine bank's tables (acq_wide_*) | landed DCO's tables −12.1 to −1.3% (5 of 6 miss), wide bank's −8.8 to −17.7%: open (pending logic-kdco-lock-code, note acq-kdco-lock-code) |
| G9 dither step on the tone's sidelobe | refbuf bench dither_step_tap | see the README's refbuf row |
| G11 the flops' offset left out of the TDC tables | bench tdc_offset (each flop's threshold by bisection, the draws of the tdc bench's sample) and benches/tdc_table.py with offsets | not done: the offset bench now brackets all 88 thresholds within 0.25 ps (tt, seeds 1 and 2), and confirms that the threshold depends on the edge's direction (odd taps 57.5–57.8 ps, even 81.8–83.1 ps); with that split the table can't be read by the logic bench, so the tables are unchanged (pending tdc-tables, note tdc-flop-offset) |
| G17 smaller points | tdc bench from refbuf and a copy of the DCO's output stage with the loop's loads, q into kit buffers (note tdc-bench-loop-drive); outbuf.spice as X cards; comments that quoted figures rewritten in the blocks this issue touched (dco, bias, refbuf, outbuf) | tdc bench at tt and slow, nominal: tap, span and stop as before; run A now starts after the chain has drained, and tt sample 2 measures (slow's samples not rerun, pending tdc-bench-samples); the retime bench is not changed (pending retime-bench-drive); settle_us, S's bridge edges, loop.py's exit code: the acquisition issue |

## Review of the DCO landing, H1–H9

The findings of the Olispan design review, part "Review of the DCO
landing". Each names the issue that takes it; those not yet taken stand in
signoff/pending under the rows or parts they touch.

| finding | test or run | result |
|---|---|---|
| H1 the TDC's quantizer is two taps wide | the TDC's flop issue: a flop deciding at one point for both edge directions, bench tdc_offset printing the odd–even threshold difference at tt, slow and fast; the loop model's TDC tables carry each flop's threshold for the edge it sees (model bench, benches/model_fit.py, seed 1) | open: odd taps 57.5 ps, even 83.1 ps at tt (bench tdc_offset, note tdc-flop-offset; pending tdc-tables); model side: thresholds 61.3 ps (odd) and 80.7 ps (even) at tt for a rising edge, 85.1 and 112.9 ps at slow, the spur −30.8 to −35.3 dBc (note model-first-rows) |
| H2 the DCO follows its supply | the DCO's header and bias issue: the dco bench prints df/dvdd at the lock codes at every corner | open |
| H3 vbp settles in 55 ns, code changes kick it | the DCO's header and bias issue: drift within ±0.1 LSB at tt, slow and fast, the header step read 80 ns after the change | open (pending dco-drift-f4) |
| H4 the top header code wasted, wire 1.2 leaves a hole | the DCO's header and bias issue: three header bits, the x rows at tt too, each code's legs' Vsd − Vdsat printed | open (pending x_cover_w12) |
| H5 the bias's output branch out of headroom cold | the DCO's header and bias issue: the bias current's change per 20 mV at each corner and crossing | open |
| H6 the DCO benches read the cold ring before it settles | the DCO's header and bias issue: each reading's settling printed (two windows within 0.1%), the x rows and header code 1 rerun | open |
| H7 CI cannot land on a 2-core machine | stated in the README's CI row, not hidden; .ci/run prints make test's exact CPU and each bench's | stated: see the README's CI row |
| H8 small | docs/blocks.md's refbuf row now gives the dither step the plan sets (0.7–0.8 tap) and the switches and inverters as drawn in spice/refbuf.spice; the sequencer's 1 µs wait after en stays (rtl/sequencer.sv) | done |
| H9 CI fails on a slower or busier machine | every bench's minutes in signoff/olispan.toml a hang guard at about twice its run's wall (in CI for the benches CI runs, one tt run for the block benches; the loop bench's the longest that ends inside CI's 120 minutes); .ci/run prints each bench's CPU, start and end minute, its longest run beside its guard, and the critical path with the loop's own runs; the loop bench's rows first in the locked file, so that signoff, which queues runs by the rows, starts it at once (minute 0.8 in the CI run of 6258d88); d_cosim's output delay past every deck's step ceiling and a trace check that fails a run whose logic missed a ckr edge (note loop-cosim-dropped-clock) | see the README's CI row |

## Faults filed after the landings

| fault | test or run | result |
|---|---|---|
| Lock lost as temperature or supply moves after acquisition | bench dco_hold, row x_hold (tt, slow, fast) | −4.90, −7.13, −7.81%: open after three attempts (pending x_hold, note dco-hold-drift) |
| The bias core's limit cycle modulates the DCO's period | bench dco_bias: rows x_bias_still, x_period_still and their _hv rows | landed: up to 567 mV on x, 3.08% spread; Cx 1.7 pF: ≤ 0.038 mV, ≤ 0.077%, met (note dco-bias-limit-cycle) |
