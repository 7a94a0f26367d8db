# logic: bench run time

Cause: the TDC decoder was first written as nested for-loops in
always_comb functions (a prefix OR over 127 positions, bit by bit). Icarus
runs such loops slowly: each decode took milliseconds, so the bench needed
about 90 s on a loaded machine (the case r5 alone 47 s), over its
one-minute budget.

Fix: rtl/tdc_decode.sv states the same logic as vector operations (prefix
OR by shifts, the majority filter on shifted slices, encoders as masked
reductions). The synthesised logic is unchanged; the whole bench
(tb/run_bench.sh, 11 runs, two at a time) takes about 10 s.

Again in the logic issue (found by the logic bench's author, evidence in its
findings): the timing restructure first wrote the Kogge-Stone adders and
carry-save trees as bit-level generate assigns, and the bench's CPU went
from 40 s to 314 s (case lms 4 -> 96 s). add_ks and csa_tree now state each
level as one vector statement in always_comb (the same gates in synthesis:
`make sta` gave the same slack, +0.28 against +0.32 ns, within ABC's
noise); add_ks alone was 2.4x faster in Icarus and agrees with a + b on
20000 random sums (W = 29), csa_tree with the plain sum for N = 1 to 23.
