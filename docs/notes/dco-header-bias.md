# dco: header that tunes, replica bias (F5)

Seen (F5): the always-on base leg (100 um, gate near 0.17 V) was nearly a short,
so header codes stepped +31%, +10%, +5% and the bands had to carry 3x.

Fix: the header is a current source. Every leg is made of one unit (PMOS
4 um x 0.5 um); bias.spice is a constant-gm (beta-multiplier) bias whose PMOS
diode is a replica of two header units, so vbp (~0.6 V) tracks the header's own
PMOS and a leg in saturation carries units/2 times the bias current. With a
vdd-referenced bias (diode + resistor) the header-0 frequency moved ~25% from
slow to fast; with the constant-gm bias ~8% (scratch decks, schematic), which is
what lets header 0 hold 1000 MHz at every corner: h(1000) = 0 at tt, slow and
fast in bench dco (wire 0.25), the highest visited frequency is header 0,
band 0, fine 0 (1.07-1.13 GHz).

Header steps are near-geometric in current (106/156/216/266 units: 1.47, 1.38,
1.23) and compressed in frequency at the top, most at slow (1.31, 1.18, 1.05),
where header 3 nears the unstarved ring (vv 1.5 V of 1.71 V). With two binary
legs and a base leg the current steps are B, B+a, B+b, B+a+b, which no choice
makes geometric; the base leg is the largest leg, not "well below the others":
the bottom of the range (header 0 must reach 1000 MHz at band 0 at every corner)
and its top (header 3 with wire 1.2 at slow) fix the base and the total, and a
small base leg would make the first step >= 1.6x. Noted for the header's sizing.

Since (this issue, note dco-range-w12): the legs are 106/80/170 units
(codes 106/186/276/356: 1.75, 1.48, 1.29 in current; 1.50, 1.26, 1.07 in
frequency at tt, 1.42, 1.12, 1.04 at slow, 1.52, 1.31, 1.17 at fast, bench
dco runs h-dco2-tt, -slow, -fast), and header 3 with wire 1.2 C_min at slow
reaches 1034 MHz. The larger first step leaves a gap between codes 0 and 1
with wire 1.2 only below 780 MHz.
