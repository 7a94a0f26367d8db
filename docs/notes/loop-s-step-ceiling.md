# Loop bench: run S kept a 10 ps step ceiling it never asked for

**Failure.** The loop bench at tt (build/dev-loop4, `signoff sim
signoff/olispan.toml loop --corner tt`) was stopped by its 60-minute limit:
fits 6.5 minutes, then run S had reached 1.81 µs of its 2.01 µs (the logic's
lock rose at 1.008 µs) after 53 minutes, about 29 s a reference cycle with
seven simulations sharing the machine, 21.5 s alone. T1 and T2 had ended
(13 minutes each) but were measured only after S, so nothing was printed.

**Cause.** The S deck ran `tran 10p tcap` with no maximum step. ngspice
then takes the smaller of tstep and (tstop − tstart)/50 as the maximum step:
10 ps, a ceiling tighter than the 20 ps one that the plan removes from
d_osc decks (Olispan architecture, "Benches and sign-off"). A copy of the S
deck run for 120 ns (six reference cycles, same machine, one thread):

| max step | time points | iterations | seconds |
|---|---|---|---|
| 10 ps (default) | 12,940 | 52,482 | 227 |
| 50 ps | 6,929 | 31,491 | 132 |
| 100 ps | 6,923 | 31,643 | 135 |
| 200 ps | 6,886 | 31,602 | 118 |

Above 10 ps the points no longer depend on the ceiling: the TDC's and
retime's transitions set the step. ckr's edges agree with the 10 ps run
within 2 ps at 50 ps (38 ps apart at 1 ns).

**The price.** The TDC chain reads slower with larger steps. Whole periods
in the first open-loop cycles (DCO 993.66 MHz, tdc bench tap 25.5 ps at
4 ps steps, so 39.4 taps a period): 40, 39, 40, 38, 40, 38 with the 10 ps
ceiling; 38, 38, 38, 39, 38, 38 with 20 ps; 38, 38, 38, 40, 38, 38 with
30 ps; 36, 38, 38, 38, 38, 37 with 50 ps: about 4% slow from 20 ps up.
With trtol 1 instead of 7 and 50 ps, the readings agree with 10 ps (40, 38,
40, 38, 40) but the run was slower than with the 20 ps ceiling. Over a whole
run at tt the cost decides: run S with 50 ps took 47 minutes for 1.99 µs on
a machine running ten simulations (build/dev-loop5: 58 time points a
nanosecond, 4.5 iterations a point); with 10 ps (108 points a nanosecond)
the same run would take about 87 minutes there, and at slow the 10 ps run
reached only 0.45 µs in 20 minutes (build/dev-loop6-slow, stopped).

**Fix.** `tran 10p tcap 0 50p` in benches/loop_settle.sp (runs S and F) and
`tran 10p te 0 50p` in benches/loop_behav.sp. In S and F the TDC therefore
reads about 4% slow against its own bench; the logic measures g from the
same words, so the loop runs on what its TDC reads, and the lock figures
come from the DCO's edges (d_osc), which the step does not move. T decks
keep 20 ps (the transistor ring: 50 steps a cycle) and show the same 4% in
their TDC words. Run S and the T runs now start as soon as each one's own
preparation is done, and each is measured as soon as it ends
(benches/loop.py, run_loop), so S no longer waits for the T runs' presets.
