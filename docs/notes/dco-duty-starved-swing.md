# dco: duty cycle with the starved swing

Seen: with the ring now starved (vv ~1.25 V at 1000 MHz, against ~1.6 V before),
the output buffer's first stage (on vv, p/n = 10/6) gave clk duty 55.0-56.3% at
tt, slow, fast, sf, fs (scratch deck, header 0, band 3, fine 128, through
outbuf into 200 fF; schematic) and 54.8-55.0% in bench duty at tt (2 mismatch
samples, build/h-dco/duty, first run).
Cause: stage 1's threshold sits low on the smaller swing, so out stays high
longer. Changing stage 2's n width (20 -> 32) moved it only 0.3%.
Fix: stage 1 p = 15 um (p/n = 2.5): 49.0-50.8% over the five corners (scratch
deck) and 49.4-49.6% in bench duty at tt (build/h-dco/duty, 2 samples).
Also: the bias settles to 0.1% of the frequency ~300 ns after en rises (the 3%
vbp band that bias_settle_ns reports is reached at ~90 ns); the duty bench's
judged periods start at 350 ns, not 150 ns (at 150 ns the DCO ran 3% slow).
