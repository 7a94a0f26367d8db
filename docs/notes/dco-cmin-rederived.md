# dco: C_min re-derived with the new banks

Seen: the wire-load estimate is a multiple of C_min, "the node's effective
capacitance with every switch off". The old value (200 fF) was derived for the
first banks. With the new banks (off capacitance held at vdd, scaled pull-ups,
junction areas on every device) the shift of the frequency with 200 fF added on
each node gives 313-333 fF over the four header codes at tt, band 0, fine 0
(scratch deck, schematic).
Fix: C_min = 320 fF in spice/dco.spice (Cwn* = wire x 320 fF). Consequence:
wire 1.2 adds 384 fF a node, and the ring's speed with wire 1.2 is ~0.57 of that
with wire 0.25 at every code; the ring went to L = 0.15 um (from 0.18) to keep
header 3 near 1020 MHz at slow with wire 1.2 (still 992 MHz, open, note
dco-header-bias).
