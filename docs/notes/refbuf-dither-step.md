# refbuf: dither step 0.75 tap, a buffer ahead of the dither node

What was asked: the design review "Review of the lock and logic landings",
finding G9, and Olispan architecture (refbuf row; "Loop equations",
Dither) move refbuf's dither step from about 0.62 TDC tap to 0.75 tap,
within 0.7-0.8 tap at every corner, the crossings ss 1.71 V -40 C and
ff 1.89 V 125 C included. Four steps of 0.75 tap null the TDC's tap-rate
tone and its next two harmonics.

What was seen: scaling the gate loads alone could not hold the window.
With the loads at 2.4 um (n and p pairs, 0.5 um long) the step was 0.75
tap at tt but 0.67 at ss -40 C and 0.82 at ff 125 C. Changing the load's
kind moved the spread between those two crossings (ff 125 C over ss -40 C)
only from 1.22 (n+p pair) to 1.15 (PMOS only) or 1.35 (NMOS only); the
window allows 1.14. Scratch runs, schematic: refbuf alone on the bench's
square input and loads, tap from a TDC-only deck at the same corner
(25.50 / 33.23 / 19.78 / 32.22 / 22.10 ps at tt / slow / fast /
ss -40 C / ff 125 C).

Cause: node `a` was driven straight from the Schmitt's output `sn`, and
`sn` falls about as slowly as `ref_in` rises (10-90 % in 130-180 ps on
the bench's 1 ns square edge). `a` followed that ramp, so much of the step
was set by the input's slope, which does not move with the FET corner,
while the TDC tap does. The step thus changed less over the corners than
the tap. The same ramp made the step depend on the input: each added unit
of load added less delay at ss -40 C.

Fix (spice/refbuf.spice):
- A two-inverter buffer (s1, s2) between `sn` and a's inverter, skewed
  so that each stage switches early on the timed edge: s1 p 6 / n 1.5 um,
  s2 n 4 / p 3 um. `a` now rises from a sharp edge, and the step is the
  delay of a loaded inverter, as the tap is.
- The dither load is now a PMOS gate alone (3.6/0.5 um a unit; bit 1 is
  two units, m=2 mult=2). Its channel stays inverted from 0 to about
  vdd - Vtp, over a's rise to the pre-driver's threshold; the n/p pair's
  n gate came on only above Vtn, which cost charge at high Vt.
- The transmission-gate switches went from 1.5 to 3 um. With 1.5 um the
  first unit (code 0 to 1) added about 14 % less delay than the next at
  ff 125 C, the switch's resistance hiding part of the load on a sharp
  edge; at 3 um the three single steps lie within 2-4 %.
- Kept: the Schmitt (thresholds), the keepers, the local inverters, the
  pre-driver and driver, and the code-change rule (code changes while `a`
  is high, the load held at vdd by its keeper).

Cost: a's inverter now fires after two more stages. The delay from the
loop's REF source to ref (delay_loop_ps) rose by 22-40 ps: 352.9 to 381.6
at tt, 462.4 to 496.8 slow, 266.0 to 288.3 fast, 392.1 to 431.8 at
ss -40 C, 330.2 to 353.5 at ff 125 C. The earlier figures are from a
scratch copy of the bench (TDC tap fixed from the TDC-only deck): at tt the
block as it was; at the other corners the same topology with 2.4 um loads,
which sit behind off switches at code 0, where delay_loop_ps is read.
Power rose slightly (tt 0.148 to 0.154 mW, the buffer's switching), far
below 0.7 mW.

Scratch runs before the choice (same set-up as above; step over tap,
mean of the three single steps; ss -40 C / ff 125 C):

| variant | ss -40 C | ff 125 C | ratio |
|---|---|---|---|
| old topology, n+p loads 2.4/0.5 um | 0.671 | 0.819 | 1.22 |
| old topology, PMOS loads 4.8/0.5 um | 0.783 | 0.897 | 1.15 |
| old topology, PMOS loads 9.5/0.15 um | 0.646 | 0.730 | 1.13 |
| buffer, 1.5 um switches, PMOS 5.4/0.5 um | 0.704 | 0.730 | 1.04 (single steps 0.65-0.79 at ff 125 C) |
| buffer, 3 um switches, PMOS 4.0/0.5 um | 0.760 | 0.816 | 1.07 (single steps within 2-4 %) |

Test: bench `refbuf`, schematic, at the three locked corners and the two
crossings. signoff's refbuf runs stopped at its 30-minute time-out (the
bench needed about 37 minutes a run on this machine while it was shared),
so each deck signoff wrote was run to its end by hand, unchanged, in its
own folder: `cd build/signoff/h-ref/C/spec/refbuf/CORNER && ngspice -b
run.sp` (output in run_direct.log there).

| corner (run folder) | step ps | tap ps | step/tap (least-greatest) | ref dip mV | power mW | delay_loop ps |
|---|---|---|---|---|---|---|
| tt (h-ref/tt) | 19.03 | 25.50 | 0.746 (0.741-0.749) | 0.075 | 0.154 | 381.6 |
| slow (h-ref/slow) | 22.47 | 33.23 | **0.676 (0.662-0.689)** | 0.084 | 0.137 | 496.8 |
| fast (h-ref/fast) | 15.33 | 19.81 | 0.774 (0.772-0.777) | 0.059 | 0.190 | 288.3 |
| ss 1.71 V -40 C (h-ref/ss-40) | 23.23 | 32.22 | 0.721 (0.714-0.729) | see below | 0.137 | 431.8 |
| ff 1.89 V 125 C (h-ref/ff125) | 17.17 | 22.13 | 0.776 (0.764-0.795) | 0.114 | 0.275 | 353.5 |

The ref dip at ss -40 C reads 1796 mV, and it is not a dip: on the
0.6 Vpp sine, ref rises 3.01 ns after the source's mid crossing at that
crossing (delay_sine06_ps), and the bench changes the code 3 ns after the
source's edge and looks for the dip from then, so its window opens while
that copy's ref is still low (the driver's kick-back takes it to -86 mV).
The square and the 1.8 Vpp sine, high by then, show no dip. The old
topology read the same (1795 mV, delay_sine06_ps 2995, scratch copy of the
bench), so this is the bench's timing, not the change. In the loop
the code changes at ckr, after ref has risen. The bench would need its
window (and code change) timed from each copy's own ref edge to read this
case.

Still open: slow (ss 1.71 V 125 C) is outside the window, 0.676 tap
(single steps 0.662-0.689). No scratch run was made at slow before the
bench runs: the old topology put slow between tt and ss -40 C, and the
buffer changed that. The buffer removed most of the process spread (ff over
ss at -40 C: 1.07, against 1.13 before) but left a temperature slope of its
own: from -40 C to 125 C the step over the tap falls 6 % at ss and stays
flat at ff, where the old topology's rose 8 % at both. Slow to fast is now
1.145, more than the window's 1.143. Scratch runs at slow and fast (same set-up as
above) with the buffer found no load that helps: PMOS 3.6/0.5 um 1.140,
n+p 2.0/0.5 um 1.137, lvt n + p 1.8/0.5 um 1.136, PMOS 8/0.15 um 1.135, a
weaker s2 1.136. Scaling the load only moves the window's edges: slow at
0.70 puts fast and ff 125 C at about 0.80. Next to try: since the two
drives have opposite temperature slopes, drive part of a's rise from sn
directly (a small PMOS from sn beside MP4) and size the share so that the
slopes cancel; then rerun all five corners.

Not covered: the step with the loop's own REF source (100 ps edges); the
bench's dithered copies see a 1 ns square and the two sines. With the
buffer the step on the 0.6 Vpp sine is within 1 % of the square's at all
five corners (dither_step_sine06_ps; the old topology's was 10 % larger at
tt), so the loop's sharper edge should read about the same.
