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

**Attempt 2** (not landed; on a work branch, runs named here in
build/signoff/ of its work trees): attempt 1's pair again (aim c with a
prior of 150 LSB per UI, clipped to 24–231; readings c + 16, then c − 16;
n_band keeps the pair's mean), with kinv in 9.7 (the same 16 bits, to 512
LSB per UI: the divider's dividend 2^32, the PI filter's products one bit
further up), cause 3 at N(c − 16) − N(c + 16) <= 1/16, and the band
search's latest failed trial kept so that band + 1 is not read twice.
Logic bench (Icarus, the work branch's RTL): Kdco-hat within 1.0% of the slope on the landed DCO's tables (kinv_misses 0 of 12),
within 2.1% on the wide bank's with its own prior (64), lock 13.74 µs on
the landed tables (eight readings); every other case passed; make sta
+0.178 ns setup and +0.906 ns one-cycle word slack at slow. The model bench
on the landed DCO (k43-model-tt, -slow, -fast, model): bandwidth 2.98,
3.14, 3.35 MHz (3.17, 3.01, 3.27 with the chord), spur −31.9, −30.81,
−34.29 dBc (−32.1, −30.7, −35.3), jitter 25.1, 29.0, 22.0 ps, lock 16.7,
14.6, 13.7 µs; near 800 MHz at fast kinv fits the format now. So at fast
the stretch bandwidth (x_bw_stretch, 2.7–3.3) and the spur (−35) fail
where the chord met them: the chord's Kdco-hat, 3–8% above the slope, had
kept the loop gain below L(z)'s. Scratch olmodel runs on copies of
k43-model-fast's table (REF modulated at the bench's 14 frequencies, its
bandwidth rule) part the rest: 3.35 MHz as fitted, 3.19 with the fine
weights made binary, 3.09 with the TDC's thresholds also evenly spaced
(L(z): 3.08). The model's fine weights are single 6 ns readings of each
bit alone, and the base code's readings spread by 0.025–0.12% against
0.03–0.05% for bit 0, so its low bits' weights are off by up to a third
(fast, header 1: 0.000316 for bit 0, 0.000453 a code from bit 1). The
spur at fast stays −34.1 dBc (N = 18 + 1/4096) with binary weights: the
TDC's INL (pending spur), which an exact loop gain passes about 1 dB more
of than the chord's. With the fine word's sigma-delta added (sd-model-*,
model) the figures barely moved: 3.00, 3.05, 3.35 MHz; spur −32.1,
−30.6, −34.47 dBc. Parked.

**Status.** Open. Kdco-hat at the lock code meets G6 on the landed DCO's
tables; it lands once the model's fine weights are read to a few per cent
and the spur at fast has its margin back (the TDC's flop and position
table).
