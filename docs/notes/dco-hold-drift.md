# dco: lock lost when temperature or supply moves after acquisition

**Seen.** After acquisition the loop holds lock with fine alone, header and
band held. Bench dco_hold (benches/dco_hold.sp, row x_hold) acquires 800 and
1000 MHz carriers at each of −40 and 125 °C × 1.71 and 1.89 V and at 27 °C,
1.8 V, then reads fine 8 and 247 of the picked code at every other point:
the carrier's triangle leaves fine's reach by up to 4.90% at tt, 7.13% at
slow and 7.81% at fast (`signoff sim signoff/olispan.toml dco_hold --corner
tt,slow,fast`, build/signoff/hold-base, schematic). The fine clip and the
lock detector's rail guard then end in a loss of lock and a re-acquisition
that runs the clock far above 1000 MHz. Those readings at 1.89 V carried
the bias core's limit cycle, which lowered the ring's mean frequency by
3–8% (note dco-bias-limit-cycle); with the core compensated (issue 37) the
triangle leaves fine's reach by up to 7.87% at tt, 9.13% at slow and 7.81%
at fast (CI run of eacf9a2, schematic). The attempts below were run
before that compensation, with the core's Cx of 0.17 pF.

**Cause.** Two parts, from scratch decks of the DCO and its bias (the
project's cells, corners written out by hand, schematic, not kept):
1. The bias follows its supply. With a header-leg replica held at a fixed
   Vsd, its current rises 6.7–11.0% at tt, 7.6–14.8% at ss (res high) and
   6.2–9.4% at ff (res low) from 1.71 to 1.89 V over −40..125 °C: at
   1.71 V, −40 °C MPb keeps about 0.2 V (x sits at 1.46–1.50 V), and MN3 copies MN1
   with its drain on vbp, which moves with vdd from 0.38 V. The ring follows
   its current: at header 1, band 10, fine 128, tt, 27 °C, +7.5% from 1.71
   to 1.89 V (its legs at a fixed current: +2.1%).
2. Fine spans 8–9% of f at a code, so from a preset up to half a band step
   off its centre it reaches 2–3% each way, while a code of header 0 or 1
   moves 8–19% over −40..125 °C and 1.71..1.89 V with this bias.

**Attempt 1** (not landed; cells on branch wip/hold-drift, runs in a work
tree of that branch, not kept):
- bias: MN2 four times wider (x leaves MPb its headroom), R's current copied
  from MPa through MPc and a long NMOS mirror (MNd, MNo: 7/8) into the
  replica, the core and copy PMOS at L = 2, and R re-mixed for the copy's
  own tempco (high_po 0.69/40, N+ diffusion 0.5/8.6). Its current then
  rises 1.5–2.4% from 1.71 to 1.89 V at tt, ss (res high) and ff (res low)
  over −40..125 °C (8% at ss with res low, −40 °C, where MPb is still short
  of headroom). A held code then moves 3–10% over the five points.
- fine unit 0.42/1.5 (from 0.42/0.5, its switches scaled), band unit 1.8/1
  (from 2.8/1) so that each header still spans its step; fine spans about
  22% of f. Fine 0.42/1.2 with band 2.1/1 left about +0.05% at ss in a
  scratch estimate, fine 1.5 with band 2.1 missed x_cover at slow −40 °C
  (−1.7 MHz), and header code 3 at 648 units gained only 8 MHz on
  x_cover_w12.
- Result: x_hold +3.39% tt, +1.03% slow, +0.99% fast (dco_hold); bench dco
  at tt, slow, fast: every locked row met (range 622–2426, 560–1993,
  760–3194 MHz; overlap ≥ 88%; tempco 0.96–1.06; header settle ≤ 0.03%),
  fine LSB 0.82, 0.82, 0.90 MHz at 1000 MHz (plan ≤ 0.5 at tt, ≤ 0.6 at
  slow), DCO noise estimate −81.0 dBc/Hz at 1 MHz at tt; dco_ends at slow
  and fast: every wire-0.25 row met, x_cover_w12 at slow, 125 °C −12.7 MHz
  (+33.9 with the landed cells). But the model bench gave bandwidth 3.55,
  2.52 and 2.21 MHz at tt, slow, fast (limit 2.4–3.6; 3.17, 3.01, 3.27 with
  the landed cells): the logic's K̂dco is the chord of fine 0..128, and over
  that half of a 22% fine range the DCO's gain moves by about a quarter, so the chord
  leaves the slope at the lock code by up to that much (the logic bench on
  this DCO's tables: K̂dco 53.5 against the table's 61.0 LSB/UI at tt,
  N = 20). A met locked row would fail, so the attempt is parked.

**Attempt 2** (not landed; cells, logic and model on a work branch, runs
named here in build/signoff/): attempt 1's cells, with the logic's
Kdco-hat read at the lock code (note acq-kdco-lock-code) and the model's
fine curvature (note model-fine-curvature). The cells again met x_hold
(+3.39, +1.03, +0.99%; n36-dco_hold-tt, -slow, -fast) and every locked
row of the dco bench (n36-dco-*: range 622–2426, 560–1993, 760–3194 MHz;
overlap ≥ 88%; tempco 0.96–1.06; fine LSB 0.82, 0.82, 0.90 MHz at 1000
MHz; drift +0.12, +0.26, −0.74 LSB), and the logic bench passed on their
tables. But:
- model bench: bandwidth 3.81, 4.33, 3.55 MHz at tt, slow, fast (limit
  2.4–3.6), jitter 26.7, 32.6, 24.1 ps (29.2 at slow with the landed
  cells), spur −29.7 dBc at slow (n40b-model-*);
- dco_ends: x_cover at ff, −40 °C with the passives high −32.4 MHz (met
  with the landed cells): header 1's slowest code lies above header 0's
  reach once each header's bands span 1.32–1.37× (1.47–1.55× with the
  2.8/1 unit); x_cover_w12 −12.8 MHz at slow, 125 °C (+33.9 with the
  landed cells). A band unit sweep over 1.5–2.4 µm (scratch copies) found
  no width that keeps x_cover_w12 at slow, 125 °C and x_hold at slow.
- the cells exactly (the tables in tests/cases/dco_wide are theirs): bias
  MPa, MPb, MPc pfet_01v8_lvt 16/2 m=2; MN2 16/0.5 m=4; MNd, MNo
  nfet_01v8 5/8 m=8 and m=7 (MN3 gone); R high_po 0.69/40 with
  generic_nd 0.5/8.6; DCO band varactors 1.8/1 (ad=as=0.522,
  pd=ps=4.18); fine varactors 0.42/1.5, each bit's switch and pull-up
  0.42/0.15 with m = 1, 1, 2, 5, 10, 20, 40, 80 for bits 0–7.
- C_min with these banks: 352–361 fF over the four header codes (tt, band
  0, fine 0; scratch decks, not kept).

**Attempt 3** (not landed; on a work branch, runs in its work tree's
build/signoff/): attempt 2's cells rebuilt from the sizes above (dco_hold
at tt again +3.39%, a3-hold-tt), Kdco-hat from a pair around the aimed
lock code with kinv in 9.7 (note acq-kdco-lock-code, attempt 2), the
model's fine square term (note model-fine-curvature), and a first-order
sigma-delta on the fine word: the word's rounding error, kept as a
register, is one more row of each of the PI filter's trees, so the mean
word follows the filter below an LSB (logic bench: every case passed but
the wide tables' lock time at N = 20). Model bench (a3-model-tt, -slow,
-fast, model): bandwidth 3.50, 4.25, 3.72 MHz (limit 2.4–3.6, stretch
2.7–3.3), spread error 0.006, 0.007 and 5.25% at fast (limit 0.02%),
jitter 24.3, 31.4, 22.5 ps, spur −31.55, −30.4, −34.24 dBc. At slow the
loop settles on fine 119 and 120, whose step in the model is 1.36 times
fine 0's weight: the model's weights are single 6 ns readings of each bit
alone, and the base code's readings spread by 0.06–0.12% at slow against
a weight of about 0.13% for bit 0, so the model's code-to-code steps carry
errors of a third at the carries (the transistors: ±8% over 126–130). The
model cannot judge a fine step this coarse until its fine weights are
fitted more precisely. Parked.

**Status.** x_hold stands in signoff/pending after three recorded
attempts. A fine range this wide needs a model whose fine weights are
read to a few per cent (note acq-kdco-lock-code finds the same error on
the landed DCO) before its bandwidth can be judged; a DCO whose frequency
at a held code moves less would need less of it.
