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
| R1 predicted-phase sign | logic bench (tb/run_bench.sh), ideal DCO at N = 19.25 and 19.96875: φe constant, frequency from DCO edges against N·f_ref; loop bench, settling run: freq_err_ppm from DCO edges against the ideal N × 50 MHz timeline | logic bench: −0.06 and −0.03 ppm, φe within 0.027 and 0.029 UI peak to peak (model of the DCO, logic RTL); loop: see the README's lock_freq |
| R2 DCO range over PVT | dco bench (benches/dco.sp): header legs, every band at fine 0 and 255, wire 0.25 and 1.2 C_min, tt, slow, fast | wire 0.25: 578–2751, 498–2214, 719–3618 MHz at tt, slow, fast; wire 1.2: 466–1559, 403–1276, 579–2021 MHz; 780–1020 MHz covered at one header code at every corner with both wire loads |
| R3 divider reload floats against ckr | logic bench: divider start offset swept over 20 ns in 0.5 ns steps at N = 19.875; loop runs T1 and T2: transistor divider's counts against the moduli the logic set | logic bench: 40 offsets, 2343 divider cycles, 0 count errors; T1/T2: see the README's lock_count |
| R4 whole N: mid-period lock, retime aperture, LMS drift | retime bench (benches/retime.sp): REF swept ±50 ps in 1 ps steps about the aperture, then bisected, at tt, slow, fast; the ½ UI offset in rtl/phase_error.sv; the LMS and the 200 µs model runs are pending (parts lms, model) | three stages: τ = 29.1, 34.0, 21.3 ps; MTBF 10^8.6, 10^2.3, 10^19.6 years at tt, slow, fast (limit 10 years at slow); LMS part pending |
| R5 latency in L(z) | logic bench: closed phase path's \|H\| against L(z) with z⁻² at 0.5–4.5 MHz | worst difference 0.29 dB; −3 dB at 3.19 MHz measured, 3.08 MHz from L(z) |
| R6 acquisition resolution and capture | pending (part acquisition): band search, Kdco-hat and the model's lock runs | pending |
| R7 fine headroom, range extension | divider bench (benches/divider.sp): 30 words changing every cycle, 8–31 with both 15/16 crossings and bit 4 after short counts, at 1.35 GHz and 600 MHz, tt, slow, fast, sf, fs and two tt mismatch samples; loop run T1 at N = 15.875; the model's spread run is pending | divider bench: 0 count errors at every corner and sample (93 counts judged a corner); T1: see the README; fine headroom (model) pending |
| R8 fine LSB against DCO power | dco bench: fine_lsb_mhz, power_mw | LSB 0.462 MHz at tt, 0.472 at slow; DCO and bias 5.67 mW at tt near 1000 MHz |
| R9 TDC errors as spurs | pending (model): the spur sweep; the dither term is in rtl/phase_error.sv, held off; tdc bench INL | tdc bench: nominal INL 0.002–0.004 tap; with mismatch (2 samples, tt) 0.05–0.07 tap, fundamental 0.02–0.03 tap; spur sweep pending |
| R10 agree_freq measured quantization | logic bench and the first loop (`make behav`) with the step N 19.875 → 20 | the finding's premise fails: the step peaks at 0.52 UI with this filter and latency and slips cycles (note "loop-freq-step-slips"); agree_freq pending |
| R11 the whole transistor loop in CI | run `timing` of benches/loop.py (`make timing`): one reference cycle of the whole transistor deck; run `stiming`: the settling run's deck | whole deck: 164 s a cycle at tt, 217 s at fast (sparse solver, shared machine), so the settling run uses the behavioural DCO and divider; its deck: 116 s a cycle, 61 s with KLU, 44 s with trtol kept at 7 (note "loop-settling-cost") |

## Second review of the plan (cases 1–4)

Entered here, in the project's review table, rather than in a separate file.

| case | held for the plan? | status |
|---|---|---|
| 1 at whole N the loop can lock on the TDC's wrap and in retime's aperture | yes: R stays wherever the spread left it, and R = 0.5 puts the target R + ½ on a DCO edge | not built yet: the triangle and the LMS come next; the rule (step R to 0 in small increments when N becomes whole; a case stopping the spread at R = 0.5) is on the pending list as review2-case1 |
| 2 the start-up sequencer needs a clock only a running DCO gives | yes, for the plan as written | fixed in the circuit and logic: the DCO has a base header leg that is always on, so every header code oscillates (spice/dco.spice), and reset drives en high with the preset header (rtl/olispan_ctrl.sv; the reset test shows en = 1 in reset); the model's stop on en low is for the model (pending, part model) |
| 3 the spur row judged on a TDC without mismatch; INL budget | yes: a sinusoidal INL of amplitude A gives 20·log(πA/T); 0.1 tap at slow (3.3 ps) is −39.6 dBc, not −50 | still open and listed (review2-case3): the model must take its TDC tables from fixed-seed mismatch runs; the tdc bench's mismatch samples show a fundamental of 0.02–0.03 tap |
| 4 at half-integer N, dither across the wrap makes the LMS run away | not checked by simulation: the LMS is not built | not built yet, listed (review2-case4): the LMS update of g is to use the measured reading g·ε and its mean, with N = 19.5 and dither on in the logic bench |
