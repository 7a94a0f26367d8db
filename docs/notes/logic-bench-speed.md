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
