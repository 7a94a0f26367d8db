# dco: a code's frequency rose 1.5-1.7x from -40 to 125 C

Seen (Olispan design review, "Review of the lock and logic landings", G1):
with the constant-gm bias a fixed code ran 1.5-1.7 times faster at 125 C
than at -40 C at every process corner, so the locked corners (ss hot, ff
cold) were the mildest pairs and ff, 1.89 V, 125 C reached no code below
1037 MHz. Scratch runs of the dco bench's one-point mode (sweep = 0,
header 0, band 0, fine 128, wire 0.25) on the landed netlists gave
f(125 C) / f(-40 C) = 1.71 at tt, 1.72 at ss (1.71 V, res high), 1.62 at
ff (1.89 V, res low).

Cause: the beta multiplier's current rises with temperature (its MOS
term, not only the xhigh_po resistor's negative tempco), and the starved
ring follows its current.

Attempts, each a scratch run of the same one-point deck (not kept):
1. The beta multiplier's resistor as a mix of xhigh_po and high_po, down to
   high_po alone (tempco from -2.5e-3 to +0.5e-3 /K): the ratio fell only
   to 1.53 (tt), 1.54 (ss), 1.45 (ff). The resistor is not the main term.
2. At a fixed bias current (an ideal source into the replica diode, for
   this measurement only) the ring itself runs 6-10% faster hot. A bias
   whose current falls that much as it warms holds the code.
3. A Vgs/R reference: I = Vgs(MN1) / R, MN1 at the current density where
   its Vgs does not move with temperature. First with a regular nfet (ZTC
   near 0.89 V at L = 1) and the replica diode in the R branch: no
   headroom (the diode's 1.2 V and a 0.9 V Vgs stack past 1.71 V; the
   start-up device never let go). Then low-Vt core devices (ZTC near 0.75 V
   at L = 2) and the replica diode in a separate output branch (MN3, a copy
   of MN1): the core's current moved +-12% with vdd at L = 1; at L = 2 with
   a wide follower (MN2) +-4%. Wider MN1 (lower density, CTAT Vgs) made the
   core loop ring and never settle (W = 9 and 12 at L = 2), so MN1 stays at
   the ZTC density (W = 6) and the fall hot comes from R: half P+ poly
   (high_po, +0.5e-3 /K), half N+ diffusion (+1.4e-3 /K).

Fix (spice/bias.spice): the Vgs/R bias of attempt 3, R = high_po 0.69/23 in
series with res_generic_nd 0.5/45, the replica diode behind a replica of the
header's source switch. The ratio in the scratch runs: 1.01 (tt), 1.09 (ss,
1.71 V, res high), 0.97 (ff, 1.89 V, res low), 1.21 (ss, res low), 0.98 (ff,
res high), 1.04 and 1.01 at tt, 1.71 and 1.89 V. The bench figure is the dco
bench's tc_1000 and tc_796 at the lock codes (rows dco_tempco and
dco_tempco_796); the README quotes its runs.

What it costs: the process spread of the header current is now the
resistor's corner (+-14% for high_po, +-10% for N+ diffusion) on top of the
ring's, where the constant-gm bias cancelled part of it; the header spans
120 to 600 units (note dco-header-w12).
