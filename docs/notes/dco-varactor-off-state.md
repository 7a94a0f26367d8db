# dco: varactor off state held at vdd (F4), and binary weights

Seen (Olispan design review, "Review of the first landing", F4): a bank bit whose
switch was off left the varactors' source, drain and body (an isolated p-well) on
node x, held only by leakage; the off capacitance then depended on history and
temperature and the frequency drifted after code changes.

Fix: each bit is an inverter onto x: an NMOS switch from x to vss and a PMOS
pull-up from x to vdd, both gated by the bit; the varactor body is on vss (no
isolated well). Bit 1: x at vss, the channel inverts above Vt. Bit 0: x at vdd,
no channel can form (Vgs <= vv - vdd < Vt), only depletion and overlap remain.
Measured (scratch deck, tt, gate ramped 0 to 1.25 V, x held; schematic, model):
average C_on/C_off of an nfet_01v8 varactor = 1.47, 1.94, 2.40, 2.88, 3.13 at
L = 0.15, 0.3, 0.5, 1, 2 um (same area), so the band unit is a pair of
2.4 um x 1 um (L = 1: less off capacitance carried for the same span) and the
fine unit one 0.42 um x 0.5 um device.

Second failure met on the way: with one minimum pull-up a bit (not scaled with
its weight), the large bits' x followed the ring node through the off-state
capacitance, so their C_off was lower than the unit's: the band step at the
carries 3->4 and 7->8 was 40-44 MHz against 25-30 elsewhere (scratch deck, tt).
Fix: switch and pull-up both scale with the bit (m = weight, mult = weight);
the steps are then even (bench dco at tt, build/h-dco/tt).
