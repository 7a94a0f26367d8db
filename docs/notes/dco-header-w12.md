# dco: two header bits leave gaps with wire 1.2 C_min

Seen: with wire 1.2 C_min a node the header the sequencer's rule picks (the
slowest whose band 0 at fine 128 reaches 1.02 x the target) does not always
hold the target in its bands. Some targets between 796 and 1000 MHz lie
above the picked header's band 0 at fine 0 or below its band 15 at fine 255.
Acquisition would end with cause 2 there, or lock with fine near a rail.
With wire 0.25 every target is held at every corner and crossing since
header code 1 moved to 198 units (note "dco: header code 1 left 990-1000 MHz
without a header at ss, -40 C"; at 190 units slow, −40 °C missed by 58.8 MHz). The figure
is dco_ends' cover_w12_mhz: over targets 796-1000 MHz by 2, the least
distance of a target inside its pick's codes (negative: a gap, or the
shortfall where no header reaches 1.02 x the target).

Cause: the header must span the whole process and temperature spread of the
ring's current, about 5x. Code 0 must keep band 15 at fine 255 under 796 MHz
at ff, 1.89 V, res low. Code 3 must reach 1020 MHz at ss, 1.71 V, -40 C,
res high with wire 1.2; there the ring runs near its unstarved speed. Three
steps over 5x in current are steps of about 1.5-1.9x in frequency.
Wire 1.2 adds a fixed capacitance to every node, so the band bank's span
(band 0 at fine 128 over band 15 at fine 255) falls from about 1.5 to about
1.3. A step larger than the span leaves a gap. With two binary legs over a
base, the codes are B, B+a, B+b, B+a+b, and no split keeps all three steps
under 1.3x over that range.

Attempts, each by the end-code bench (benches/dco_ends.sp) at tt, slow,
fast, ss 1.71 V -40 C, ff 1.89 V 125 C, ff 1.71 V 125 C, ss with the passives
low and ff with them high. Runs 2-4 were scratch runs of the same deck
(folders not kept); run 5 is `signoff sim`:
1. The landed header: legs 106/80/170 units, constant-gm bias (design
   review G1, G3). At slow with wire 1.2, header 3 reached 991-993 MHz at
   fine 128. At ss, 1.71 V, -40 C the top was 884 MHz.
2. Vgs/R bias, ring x1.3, legs 120/100/280 units (codes 120/220/400/500),
   band unit 2.4 um. Wire 0.25 left gaps at tt (-0.7 MHz) and at ss -40 C
   (-2.6 MHz). Wire 1.2 left gaps at fast (-36 MHz), at ff 125 C (-54 MHz)
   and at ff with the passives high (-10 MHz).
3. Legs 120/88/292 units, band unit 2.8 um (span +15%). Wire 0.25 was held
   everywhere but at ff with the passives high (-24 MHz). Wire 1.2 left gaps
   of -47 to -210 MHz, and at ss -40 C a shortfall of -21 MHz.
4. Legs 120/70/310 units (codes 120/190/430/500). Wire 0.25 was held
   everywhere, by 34 MHz at least. Wire 1.2 left gaps of -58 to -262 MHz.
   With C_min re-derived as 385 fF (it was 355), ss -40 C fell short at the
   top: 987 MHz at fine 0 (range_high_w12).
5. Legs 120/70/410 units (codes 120/190/530/600), the netlist as committed.
   The README quotes the runs.

Fix needed: finer header steps where the spread is widest. The fix is a
third header bit, or a header that the logic steps in smaller units. That
changes the DCO's ports, the analog top, the logic's header register and
the loop bench, so it is not made here. x_cover_w12 stays in signoff/pending
with its figures. Wire 0.25 is the schematic's estimate; wire 1.2 is the
upper end of what extraction may add, which the drawn core will settle.
