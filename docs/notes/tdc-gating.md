# TDC: the chain runs only while REF is low (design review F2)

**Seen.** The chain carried the DCO all the time: 3.6 mW of the TDC's 4.0 mW
at tt, 1 GHz, and half of the settling deck's Newton iterations (review F2).

**Design.** The head is na = NAND3(in, en, g). g is the flops' clock at the
head end of the clock spine (c0) through three inverters (two with 0.5 um
channels), inverted: it falls a stop delay after ref rises and holds na high,
so no new edge enters; the edges already in the chain drain out and the
chain is still. When ref falls, g rises after the same delay and the chain
refills. The gate sits ahead of the chain, so a restart changes no tap's
timing once the chain is full. In the loop the chain is full about 4.4 ns
after ref falls at slow, 5.6 ns before the next sample. The stop comes after
every flop's clock plus its decision: it reaches tap 0 about 0.8 ns after ref
at slow, where a flop that is not metastable has settled by 0.6 ns.

**Measured** (bench tdc, schematic, nominal; runs build/h-tdc/{tt,slow,fast}):
stop delay 0.57 / 0.75 / 0.44 ns at tt / slow / fast; ref pin to the flops'
clock 0.21 / 0.26 / 0.17 ns; no d(N) edge while stopped (stopped_dn_edges =
0); chain full 3.5 / 4.4 / 2.9 ns after ref falls; power with ref at 50 MHz,
50% duty, `in` at 1 GHz: 2.08 / 1.93 / 2.42 mW (the free-running chain
alone: 3.60 / 3.36 / 3.87 mW).

**First cut.** Channels of 0.5 and 1.0 um with 0.42 um p devices gave a stop
delay over 1.3 ns at slow. With 0.5 um on both stages and 0.84 um p devices
it is 0.75 ns. Larger spine drivers (4.5/9 um) did not speed the clock
(0.258 against 0.256 ns at slow), so the drivers stay at 3/6 um.

**Bench.** The sample train now leaves ref low 4.9 ns (was 3.3) so the
restarted chain fills at slow (margin 0.47 ns, printed as fill_margin_ns).
The sweeps slide ref by 71 ps and 143 ps a sample, not 77 ps: 77 ps is 3.0
taps at tt, so the quantization error repeated from sample to sample.
