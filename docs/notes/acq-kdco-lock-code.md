# acquisition: Kdco-hat off the slope at the lock code

**Seen.** The logic bench's acquisition cases print KINV_MEAS against the
DCO table's f_ref/(df/dfine) at the code where the loop locks (kinv_ok
within the plan's 3%, Architecture, Budgets; design review G6). With
Kdco-hat the chord of fine 0..128 they miss on the landed DCO's tables:
−10.7 and −9.8% at tt (N = 20 and 16.5), −12.1% and −1.3% at slow, −8.3 and
−3.3% at fast; on the tables of the hold repair's wide fine bank (note
dco-hold-drift, tests/cases/dco_wide) −14.0 to −17.7% (Icarus, this note's
commit, RTL). The bench counts these as kinv_misses, listed in
signoff/pending (logic-kdco-lock-code), not as failures.

**Cause.** The ring's period is close to linear in its load, so df/dfine
falls across fine. The chord is the slope near fine 64, while the loop
locks near fine 128 ± half a band step.

**Attempt 1** (with the hold repair's attempt 2; not landed, on a work
branch, runs in scratch folders): the sequencer aims a fine code c with a
prior Kdco-hat (64 LSB per UI for the wide bank, 150 for the landed one),
reads N(c − 16) and N(c + 16), takes kinv = 32/(N(c − 16) − N(c + 16)) and
interpolates the preset between them when it lies within 8 codes of c;
else it reads the pair again at the preset, then reads and corrects the
preset as before. The fine-0 reading and its division go, and the band
search keeps its latest failed trial, which is band + 1 whenever it was
tried, so band + 1 is not read twice. Logic bench: Kdco-hat within 1.6% of
the slope on both sets of tables, lock in 12.9–13.7 µs (within the bench's
14 µs; the chord's sequence took 14.52 µs at tt on the wide tables), every
other case passed, make sta +0.461 ns setup slack at slow; a planted pair
fixed at fine 24 and 56 was caught (−17.5%). The model bench then:
- landed DCO: bandwidth 3.22, 3.18, 2.75 MHz at tt, slow, fast (limits
  2.4–3.6, stretch 2.7–3.3), but at fast near 800 MHz (N = 15.92, 16) the
  local slope is under 1/256 UI per LSB, so kinv passes the 8.8 format's
  256 and acquisition flags cause 3: lock, spread and spur runs failed
  there (build/signoff/od-model-fast of a scratch copy, model);
- wide bank: bandwidth 3.81, 4.33, 3.55 MHz at tt, slow, fast (note
  model-fine-curvature; build/signoff/n40b-model-*, model).

**Status.** Open. On the landed DCO, Kdco-hat at the lock code needs kinv
wider than 8.8 (fast, near 800 MHz); on the wide bank, the model's
bandwidth goes above 3.6 MHz at tt and slow (note model-fine-curvature).
Both wait for the calibration repairs (the loop gain, the fine word's
sigma-delta).
