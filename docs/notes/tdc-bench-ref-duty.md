# TDC bench: decoded tap delay 2.7% off the chain's

Cause: the first sweep used ref every ~2 ns with 50% duty, so the edges the
flops sampled had crossed the far half of the chain while the flops were
evaluating; an evaluating StrongARM's input (tail on, source at 0 V) loads its
chain node more than a precharging one (source near 1.1 V), so the far taps
ran slower and the decoded position moved 2.7% slower than the chain's tau.
In the loop ref is 50 MHz: ck is low for 10 ns, longer than the span.
Fix: the bench keeps ref high 1.2 ns and low >= 3.3 ns (more than the span at
slow) before each sample, as in the loop; decoded and chain tau then agree
within about 1%.
