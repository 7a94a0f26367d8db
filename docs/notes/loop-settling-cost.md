# The settling run's cost on transistors

**Seen.** Timing one reference cycle (20 ns) of the whole transistor deck
(R11; run `timing` of benches/loop.py, schematic, machine shared with six
other simulations): 164 s a cycle at tt and 217 s at fast with ngspice's
sparse solver, after 15–32 s of netlist expansion. A settling run of about
2 µs (100 cycles) would take 4.5–6 hours a corner.

**Cause.** The TDC is 1781 of the loop's ~2130 devices, and its 92-tap chain
carries the DCO: about 184 edges every nanosecond, so ngspice takes about
170 time points a nanosecond, each costing every device's evaluation.

**What was done.** Per the specification's Check, the settling run uses the
behavioural DCO (d_osc, fitted at the corner from the transistor DCO) and
divider, with refbuf, TDC and retime on transistors; the ten-cycle runs T1
and T2 carry every block on transistors. KLU halves the cost (116 to 61 s a
cycle for the settling deck at tt, `stiming` runs); stopping the TDC chain
outright gives 69 s with the sparse solver, so gating the chain to a window
around REF would save at most about 40%. The settling run is still about an
hour a corner, so CI runs well past its 30-minute aim.

**Later.** ngspice cuts trtol from 7 to 1 as soon as XSPICE devices (the
bridges and the co-simulation) are in a deck; `set xtrtol=7` keeps the
standard truncation tolerance of a transistor deck: 64 time points a
nanosecond instead of 170, 44 s a reference cycle (run `stiming`, shared
machine). The loop decks use it.

**CI run.** With all three corners side by side, the loop bench took about
70 minutes at tt and slow and about 95 at fast, and the whole of CI 94
minutes: a defect against its 30-minute aim, caused by the settling runs.
The loop bench's limit is set at 90 minutes so that CI stays inside its own.

**This issue (F2).** The plan's limit for the loop bench is 60 minutes.
What was done: the TDC chain carries the DCO only while REF is low (tdc
bench: the chain stops 0.57 ns after REF rises at tt, no edge passes
after); the fits run in parallel (four header decks, the block delays beside
them, then one band sweep and the fine tables), each block delay once; S
starts as soon as its own fit is done, beside the T runs' preset reads
(previously S waited ~4 minutes for them). The bench prints each run's
minutes, time points a nanosecond and iterations a point. Measured at tt
(build/dev-loop4 and build/dev-loop5, shared machine): fits 3.2 minutes;
S about 21.5 s a reference cycle alone on the machine and 25-29 s with
seven other simulations beside it, so its ~100 cycles (loop closed at REF
edge 13, lock about 0.75 µs later, 1 µs hold) take 36-48 minutes; T1 and T2
13 minutes each. Those S figures are with the 10 ps step ceiling; S now
runs with 50 ps, which halves its points at the price of a TDC that reads
about 4% slow (note loop-s-step-ceiling); figures below.

**With the 50 ps ceiling** (note loop-s-step-ceiling; loop bench at tt,
build/dev-loop8, machine shared with two other simulations): fits 3.3
minutes in all; S 39.2 minutes for 1.99 µs (58 time points a nanosecond,
4.5 iterations a point); T1 and T2 13.3 minutes each, after 1.0–1.2 minute
preset reads and 8–9 minute probes (one for T1, two for T2). S sets the
bench's time, about 43 minutes at tt; the CI run's figures are in the
README.
