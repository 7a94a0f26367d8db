# TDC: q settled too late after ref (t_valid)

Cause: the first cut clocked the flops through four inverters (ref to ck
0.32 ns at slow) and a minimum-size NAND SR latch (o to q 0.19-0.23 ns into
5 fF), so q settled ~0.65 ns after ref at slow; a flop whose tap sat on a DCO
edge stayed metastable up to 1.3-1.4 ns: the StrongARM keeps listening to its
inputs while it regenerates, and the next DCO edge (half a period later)
pushes the inputs back, so a slow regeneration can stall.
Fix: two-stage clock tree (ref -> one trunk inverter -> four branch drivers,
0.18 ns at slow), SR NAND p 0.84 / n 0.64, StrongARM tail 1.26 and its
cross-coupled pairs 0.84 um (faster regeneration). Taps away from an edge
settle by ~0.4 ns (tt) to ~0.5 ns (slow); only the taps next to an edge can
take longer (metastability, +-1 tap either way). The bench prints both.
