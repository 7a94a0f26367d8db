# TDC: INL fundamental over the plan's 0.03 tap with mismatch (design review F8)

**Seen.** Bench tdc, schematic, N = 88, at tt with the kit's mismatch
(`signoff sim signoff/olispan.toml tdc --corner tt --samples 2`, run
build/h-tdc/tt-mc): inl_fund_taps 0.036 and 0.039 (samples 1 and 2) against
the plan's 0.03 tap; the fit over the whole chain gives 0.026 and 0.019;
INL max 0.18 and 0.14 tap. Nominal, the same figure is 0.0085 / 0.0085 /
0.0068 tap at tt / slow / fast. At slow and fast no mismatch samples
were run.

What the bench measures. Tap i switches where its flop's inputs d_i and
d_(i+1) cross, minus the time its clock reaches it on the spine, all taken
from the waveforms of the same instance. That covers the chain's mismatch,
the clock spine's RC (skew 0.13 ps: four drivers at the quarter centres on a
met3 spine) and the drivers. It does **not** cover each StrongARM's own
timing offset.

**The flops' own offset is larger.** A scratch Monte Carlo with 30
standalone tdc_tap cells, each with a chain-like driver, bisected each
cell's clock delay to 0.03 ps (build/h-tdc/fo/fo.py, tt, seed 1). With
mismatch off, every flop flips 52.1 ps after its clock's 50% point and the
spread is 0.000 ps, so the method is sound. With mismatch on, the spread is
6.1 ps rms, 0.24 tap. With a 50 ps clock edge instead of 150 ps it is still
5.8 ps. A white 0.24 tap over the ~39 taps of one DCO period gives a
fundamental near 0.07 tap, about twice the budget by itself.

**Cause, as far as found.** The flop decides about 50 ps after its clock,
while both full-swing inputs are still moving. What the cross-coupled pair
and precharge devices do (0.84 and 0.42 um) then sets the balance point, and
the input pair alone does not. The chain's own mismatch grows as a random walk,
which gives 0.02-0.03 tap at a DCO period.

**Fix: not done (time box).** Candidates, each to be checked against the
tap limit of 35 ps at slow: larger cross-coupled and precharge devices; a
pre-amplifying input stage, or inputs that see a smaller swing, so the
decision is made early; a larger input pair, with the chain re-sized for
its load. Then the bench needs the flop's own offset in the same instance:
a vernier sweep or a per-flop bisection. The loop's spur model should use
tables that include it. The first landing's design has the same flops, so
this is not new; its bench did not measure it.
