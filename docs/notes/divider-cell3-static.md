# divider: cell 3 and the mod3/mod4 copies made static

Seen: at sf (27 C), 600 MHz, with the word written right after out, the
count after a 16 came out 8 short when the next word also had mod4 = 1
(16 -> 17 counted 9, 16 -> 31 counted 15). tt, slow, fast, fs and every
corner at 1.35 GHz counted right.

Cause: charge sharing into the dynamic first-stage node of the TSPC flops
of cell 3. The complex pull-down a3 || c3.(x + mb) had c3 next to the
node. c3 is that cell's own output, and it rises just after the clock
edge. When it turned on, it shared the charge of the inner node (left
high) into the floating low node, which rose to 0.59 V. Over the 6.7 ns
that a2 stays high at 600 MHz, the second stage slowly discharged and a3
rose 2.6 ns after the edge. The x and mb copies were also dynamic. They
floated for most of a count, and coupling kicked them from -0.47 V to
+1.99 V. Their clock, c2 (the inverse of a TSPC output that holds 1),
also dips at every a1 edge.

Fix: cell 3 (at most 170 MHz) and the x and m copies are now static CMOS
gates and static master-slave flops. x and m are now sampled on a2
falling, a clean edge (a TSPC "a" output never holds 1 across an edge);
one of those falls is the input edge E-3 at which cell 2 reads mod2. The
cycle model gives the same counts and the same write window (0 to 5
input periods). This costs 34 more devices (229 MOSFETs in all).
