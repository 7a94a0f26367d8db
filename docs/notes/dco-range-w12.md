# dco: header 3 with wire 1.2 short of 1020 MHz at slow (F5)

**Failure.** With wire loads of 1.2 C_min a node the DCO's top (header 3,
band 0, fine 0) reached 992 MHz at slow (bench dco, f_high_w12_mhz,
build/v-dco-slow, schematic), under range_high's 1000 MHz and the plan's
1020 MHz cover.

**Cause.** Header legs 106 (base) / 50 (hdr0) / 110 (hdr1) units gave code 3
266 units; at slow the ring is near its unstarved speed there, so frequency
grows slowly with units. Scratch runs (build/scratch/h-dco-w12, the bench at
sweep = 0, slow, header 3, band 0, fine 0, wire 1.2; one folder a point):
266 units 993 MHz, 296 1009, 326 1023, 346 1031, 356 1034, 426 1055, 536 1076.

**Constraint.** The base leg stays 106 (the loop runs header 0). With two
binary legs the codes are 106, 106+a, 106+c, 106+a+c, which no choice makes
geometric, and more total means larger steps. With wire 1.2 a header's bands
span only ~1.30-1.36x (against ~1.5x with 0.25), so a step larger than that
leaves a gap between header codes. Scratch tables over every corner and both
loads (batch_a*_c*.txt, tab.py; "overlap" = f(h-1, band 0, fine 0) /
f(h, band 15, fine 255), < 1 is a gap):

| hdr0/hdr1 | slow top w1.2 | seam 1/2 w1.2 fast | seam 0/1 w1.2 tt, fast |
|---|---|---|---|
| 50/110 (before) | 993 | 1.110 | 1.084, 1.044 |
| 66/174 | 1031 | 0.997 (gap ~940 MHz) | 1.016, 0.977 |
| 60/180 | 1031 | 0.957 (gap ~920 MHz) | 1.039, 0.998 |
| 76/168 | 1032 | 1.051 | 0.973, 0.938 |
| 80/170 | 1034 | 1.063 | 0.962, 0.927 |

The seam between codes 1 and 2 with wire 1.2 at fast lies at ~920-990 MHz,
inside 780-1020, and must overlap; the seam between codes 0 and 1 with wire
1.2 lies at 620-705 MHz, below 780. So the first step is made the largest.

**Fix.** hdr0 80 units, hdr1 170 (codes 106/186/276/356; current steps 1.75,
1.48, 1.29). Bench dco (schematic; build/h-dco2-tt, -slow, -fast, same
figures as build/h-dco-*):

| corner | f_high_w12 | f_low_w12 | f_low | f_high | overlap_pct | hstep1-3 |
|---|---|---|---|---|---|---|
| tt | 1224.5 | 438.9 | 635.2 | 2156.0 | 65.6 | 1.50, 1.26, 1.07 |
| slow | 1033.8 | 448.6 | 647.9 | 1819.6 | 68.2 | 1.42, 1.12, 1.04 |
| fast | 1514.8 | 476.6 | 695.7 | 2632.6 | 64.0 | 1.52, 1.31, 1.17 |

Header 0's figures (tt/slow/fast; before: build/v-dco*): h(1000) = 0;
f_visit_max 1062.7/1106.4/1118.9 MHz (1061.6/1107.2/1118.1); fine LSB
0.416/0.421/0.362 MHz (0.413/0.435/0.360); fine gain ratio 1.52/1.48/1.51
(1.50/1.49/1.49); fine margin 16.1/17.4/10.3 MHz (18.3/19.5/9.6); power
3.55/3.56/3.90 mW (3.55/3.57/3.91). The off legs add only drain capacitance
on vv; the changes are of the size of the sweep's run-to-run scatter
(note dco-bypass-wander).
Checked outside the sweep's settings: the same point at reltol 1e-4, 10 ps,
bypass=0 reads 1026.0 MHz at the bench's rises 40-50 and 1032.4 MHz after
300 ns (build/scratch/h-dco-w12/top_slow_nobyp_r4_10p; note dco-drift).

**Left open.** With wire 1.2 at tt and fast, codes 0 and 1 no longer overlap
(gap ~620-645 MHz at tt, ~655-705 MHz at fast), outside the 780-1020 MHz
cover. The highest frequency acquisition may visit with wire 1.2 rises at
fast from ~1094 to ~1291 MHz (h(1000) = 2 there; scratch, bench method), so
the divider bench, which reads the DCO itself, must be rerun (it sweeps to
1.2 x that).
