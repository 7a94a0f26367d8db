# divider: charge sharing into the TSPC first stage

Seen: the first transistor run at M = 20 (tt, 1.35 GHz) counted 16. Cell 2's
a2 rose one cycle early, about 0.4 ns late and slowly.

Cause: in each TSPC flop the clock pmos sat at the top of the first stage's
pull-up stack (next to vdd) with the data pmos below it. When the clock was
high (clock pmos off), a data input (b2) fell and connected the stack's
inner nodes, still at vdd, to the dynamic node x (~1 fF). x rose to ~1 V,
the second stage evaluated, and the swallow bit was lost.

Fix: the clock pmos now sits next to x in every first stage (data network
between vdd and the clock pmos), so no inner node can reach x while the
clock is high. All three corners then count right (benches/divider.sp).
