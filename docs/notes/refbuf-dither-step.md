# refbuf: dither step 0.75 tap, transmission gates as the load

What was asked: the design review "Review of the lock and logic landings",
finding G9, and the Olispan architecture (refbuf row; "Loop equations",
Dither) set refbuf's dither step to 0.75 TDC tap, within 0.70-0.80 tap at
every corner: tt, slow, fast and the crossings cold_ss (ss 1.71 V -40 C),
hot_ff (ff 1.89 V 125 C), hot_ff_lv (ff 1.71 V 125 C), ss_rlow and
ff_rhigh. Four steps of 0.75 tap null the TDC's tap-rate tone and its next
two harmonics. The refbuf bench also needed 37-40 minutes a run.

## Where it stood

An earlier working tree put a two-inverter buffer (s1, s2) between the Schmitt's
output sn and a's inverter, so that a rises from a sharp edge, and loaded a
through transmission gates (3 um n and p) with a PMOS gate (3.6/0.5 um a
unit). The step over the tap was 0.746 tt, 0.774 fast, 0.721 ss -40 C,
0.776 ff 125 C, but 0.676 at slow (that working tree's runs; folders not kept).
The buffer stays: it took the input's slope out of the step.

## Cause

Scratch runs (schematic; folders under /work/scratch/ref, outside git): the
bench's square input and loads, each variant in the same deck, the tap from
24 of the TDC's tap cells at the same corner (within 0.01 % of the tdc
cell's d10-d50 tap at tt: 25.502 against 25.503 ps, run v0). Step over
tap, mean of the three single steps:

| load on a (run) | slow | cold_ss | hot_ff_lv | hot_ff | greatest / least |
|---|---|---|---|---|---|
| as it stood: 3 um gates, PMOS 3.6/0.5 (b2) | 0.675 | 0.719 | 0.761 | 0.776 | 1.150 |
| PMOS gate on a, its source and drain switched by a strong inverter, no switch in the path (b3, 8.4/0.5 um) | 0.741 | 0.689 | 0.839 | 0.889 | 1.290 |
| as it stood, switch gates driven by two local inverters (b4, t3) | 0.706 | 0.747 | 0.781 | 0.795 | 1.126 |
| the same, 6 um switches, PMOS 2.6 (b4, t6s) | 0.839 | 0.887 | 0.919 | 0.920 | 1.097 |
| the same, 10 um switches, PMOS 2.2 (b4, t10s) | 1.055 | 1.129 | 1.153 | 1.142 | 1.093 |
| switches alone, 6.5 um, no PMOS gate (b6, c2) | 0.679 | - | - | 0.710 | 1.045 (two corners) |
| switches alone, 8 um, no PMOS gate (b6, c4) | 0.814 | - | - | 0.851 | 1.046 (two corners) |

Two things set the spread:
- The PMOS gate load grows faster than the tap towards ff and hot: alone
  and driven stiffly (b3) it spreads 1.29 from cold_ss to hot_ff. The
  switch's resistance in series hid part of it, more at ff, which is why
  the old load spread only 1.15.
- The switches' gates were not stiff: the n switch's gate was the dith pin
  itself (a kit buffer, 1 kohm in the bench, shared by three copies) and
  the p switch's gate a minimum inverter. a's edge couples into both gates
  through the switches' channels. The step therefore moved with the pin's
  source: the same cell read 0.705 at slow and 0.794 at hot_ff in a deck
  where four copies shared the pins (b1) against 0.675 and 0.776 with
  another mix (b2).

The switches' own channel and junction capacitance is transistor
capacitance of the kind that loads a TDC chain node; as a load alone, with
stiff gates, it follows the tap within 5 % from slow to hot_ff (b6).

## Fix (spice/refbuf.spice)

- The PMOS gate loads are gone. Each bit's load is its transmission gate,
  n and p 7.1/0.15 um (bit 1 two units, m=2 mult=2), onto a node c held at
  vdd by a minimum keeper while off.
- Two local inverters a bit (n 1 / p 2 um; bit 1's m=2) drive the switch
  gates: d0b the p switch, d0t the n switch and the keeper. The dith pins
  now see only an inverter's gate, and the step no longer depends on what
  drives them: at tt a scratch deck with one copy on the pins (b7, tmax
  200 ps) read 0.7529 tap, the bench with three copies sharing them
  0.7528.
- 7.1 um from the two switch-only runs (6.5 and 8 um), for a mean of 0.75.
- Kept: the Schmitt (thresholds, noise), the buffer s1/s2, a's inverter,
  the pre-driver and the driver (55 fF), and the code-change rule (the
  code changes while a is high; the off node waits at vdd, a's level).

## Bench (benches/refbuf.sp)

- Four cycles of warm-up instead of ten: codes 0,1,2,3,0 on the edges at
  100-180 ns, the transient 186 ns instead of 304. A copy held at code 0
  on the square in the scratch decks moved by 0.1 ps or less from the
  fifth edge to the eighth (b2: tt, slow, fast, cold_ss, hot_ff,
  hot_ff_lv), under 0.002 tap on the mean step; on the 0.6 Vpp sine at
  cold_ss, the slowest to settle, a lone copy holds its delay within 0.1 ps
  from the third edge to the twelfth (b8).
- The tap is still read from a whole tdc cell: signoff writes into a run
  only the cells its deck instantiates, and refuses a bench `cell` list
  naming a cell the deck does not instantiate, so a short chain of the
  TDC's tap cells cannot be used. A ceiling of 200 ps instead of 20 ps on
  the time step saved almost nothing (a scratch deck with the tdc cell: 339
  against 358 s), so the bench keeps 20 ps.
- The bench's header no longer quotes the old window or a run time.
- signoff/olispan.toml: refbuf `minutes = 25` (about twice the longest run).

Cost a run: 12-13 minutes wall (tt 752 s, slow 781, fast 800, cold_ss 785,
hot_ff 715, hot_ff_lv 783, ss_rlow 789, ff_rhigh 764), two runs at once on
a machine shared with other runs, against 37-40 minutes
before. The tdc cell's ~1800 devices are most of what is left.

## Runs

`signoff sim signoff/olispan.toml refbuf --corner C -j 2 --out
build/signoff/h-ref-C`, schematic, the committed spice/tdc.spice (N = 88).
Step over tap: mean of the three single steps (least-greatest single step):

| corner (run folder) | step ps | tap ps | step/tap (least-greatest) | delay_loop ps | power mW | ref dip mV |
|---|---|---|---|---|---|---|
| tt (h-ref-tt) | 19.2 | 25.50 | **0.753** (0.737-0.769) | 403.0 | 0.160 | 0.357 |
| slow (h-ref-slow) | 24.37 | 33.23 | **0.733** (0.719-0.746) | 522.8 | 0.142 | 0.338 |
| fast (h-ref-fast) | 14.13 | 19.78 | **0.714** (0.698-0.728) | 303.6 | 0.196 | 0.330 |
| cold_ss (h-ref-cold_ss) | 24.93 | 32.22 | **0.774** (0.754-0.798) | 463.7 | 0.142 | see below |
| hot_ff (h-ref-hot_ff) | 16.83 | 22.10 | **0.762** (0.760-0.765) | 367.1 | 0.280 | 0.373 |
| hot_ff_lv (h-ref-hot_ff_lv) | 19.07 | 24.65 | **0.773** (0.767-0.779) | 411.5 | 0.163 | 0.344 |
| ss_rlow (h-ref-ss_rlow) | 24.37 | 33.23 | **0.733** (0.719-0.746) | 503.2 | 0.135 | 0.337 |
| ff_rhigh (h-ref-ff_rhigh) | 14.13 | 19.78 | **0.714** (0.698-0.728) | 318.3 | 0.206 | 0.326 |

Every corner is inside 0.70-0.80 on the mean step; the spread from the
least to the greatest is 1.084 (fast and ff_rhigh 0.714 to cold_ss
0.774), against 1.15 before. The single steps differ by 1-6 % (the first
unit adds a little more than the third, as a's edge slows with load); at
fast and ff_rhigh the least single step is 0.698, just under 0.70, and at
cold_ss the greatest is 0.798.
The centre of the spread is about 0.744, a little under the nominal 0.75;
the switch width (7.1 um) was set from two scratch corners before fast and
cold_ss were known, and a rerun of all eight corners did not fit the time.
About 7.2 um would centre it (scaling from 6.5 and 8 um; not run).

Against the design as it stood: delay_loop_ps rose by 15-26 ps (tt 381.6
to 403.0, slow 496.8 to 522.8, fast 288.3 to 303.6), as the off switches'
junctions (7.1 um n and p, three units) load a at code 0; power rose from
0.154 to 0.160 mW at tt, far below 0.7 mW. The Schmitt, its thresholds and
the .noise estimate are unchanged in kind (same devices; tt vth 1.016 /
0.726 V, jitter_fs_est 1357 fs on the 0.6 Vpp sine, 64 fs on the square).

cold_ss: the ref dip reads 1798 mV and dither_step_sine06_ps 19.87 ps
(the square's 24.93). On the 0.6 Vpp sine ref rises 3.11 ns after the
source's mid crossing there (delay_sine06_ps), after the code change the
bench times 3 ns from the source: that copy's code changes while its a is
still low, and its dip window opens while its ref is low. The square and
the 1.8 Vpp sine are unaffected. This is the bench's timing: the dip read
the same before this change, when that copy's ref rose 3.01 ns after the
source and its step still matched the square's; now they come about
0.1 ns later, past the code change. (Not the shorter warm-up: a lone copy
on that sine at cold_ss, scratch b8, settles from its third edge on, 3040.6
ps within 0.1 ps through the twelfth.) In the loop the
code changes at ckr, which follows ref. The bench would need the code change timed from each copy's
own ref edge to read this case.

## Not run, not covered

- The retime bench's drives and loads (design review G17): not done.
- The step with the loop's own REF source (100 ps edges); the step with
  mismatch (no Monte Carlo of the switches).
- A code change while a is low (see refbuf-dither-tgate: the older cell,
  scratch, lifted a by 0.21 V and ref by under 1 mV).
- The TDC's working tree was being changed in the same working tree during this
  work (tdc_tap's ports); these runs used the committed tdc.spice.
