# Duty bench: five fast samples gave no value

**Failure.** In the CI run of commit c4b6957, bench duty at fast (ff, 1.89 V,
−40 °C) with the kit's mismatch: samples 5, 6, 7, 8 and 10 stopped with
"duty bench: a measure failed" (tset, r11 and s11 out of interval). The
other five fast samples and every sample at tt, slow, sf and fs gave
48.4-51.2%. Reproduced as it was: build/h-duty-fast (`signoff sim
signoff/olispan.toml duty --corner fast --samples 10 -j 2`, schematic),
the same five samples failing.

**Cause: the bench started from points that are no DC solution, not the
bias.** At fast, Newton fails on the operating point of the deck whose ring
is kicked by `.ic v(xdut.n1)=0`; ngspice's dynamic gmin stepping then fails
and its "true gmin stepping" reports success on a point that is not a
solution: a DCO bit inverter at 0.57 V with its input at 0 V, 286 mA from
vdd at t = 0, and vbp 0.59 V, na 1.18 V with en low. That happened in every
search run of eight samples and in the judged run of samples 5, 6 and 7
(the logs print "True gmin stepping completed" and that point). With the
bias replaced by an ideal vbp source the point is as wrong, so the bias is
not what fails; without the `.ic`, or with source stepping, the same deck
reaches the true point (vbp 0.626 V, 2.0 mA from vdd for sample 5).
Diagnostic decks, not kept in git: build/h-duty-scratch (s1, s5, s5b: the
sample's run.sp with vbp, na, s, ns, vv and out saved over 2 µs; op: the
operating-point variants).
- Search runs (en high from t = 0) started from that point read the ring
  at edges 20-30 (~20-30 ns) while vbp recovered from 0.55 V to its
  settled 0.626 V over ~150 ns: in the 1 µs copy of sample 5 (s5b,
  diagnostic) the ring ran at 991 MHz over edges 20-30 and 802-803 MHz
  from 200 ns on. The codes were trimmed to a frequency that does not
  last: in samples 5, 7, 8 and 10 the judged run's first period r2 − r1
  was 1.17-1.25 ns (~800-860 MHz), so 11 rising edges from 350 ns did
  not fit in the bench's window (r11, s11); samples 1, 3, 4 and 9 passed
  at f_mhz 862-899.
- Judged runs started from that point (samples 5, 6, 7) had vbp at 0.59 V
  at t = 0 instead of vdd: en low for 1 ns did not raise it, vbp never
  crossed 3% above its final value, and tset failed.
Where the operating point was right, the bias started from en low every
time: in the seven such judged runs of build/h-duty-fast (samples 1-4, 8,
9, 10) tset was 42.7-57.1 ns (41.7-56.1 ns from en); in sample 1's 2 µs
copy (build/h-duty-scratch/s1) vbp fell from 1.89 V, the loop caught at
~25 ns and vbp held 0.5945 V from 150 ns to 2 µs. The start-up is
neither too slow nor failing; bias.spice is unchanged.

**Fix (bench).** benches/duty.sp sets `.option gminsteps=0`: a failed
Newton goes to source stepping, which reached the true point in all 90
fast runs below (Newton alone converges at tt, slow, sf and fs). Were
source stepping to fail too, ngspice would report the operating point as
failed, which voids the run, instead of going on from a wrong point (not
seen here). The judged run now also stops ("does not start from en low")
unless vbp is within 20 mV of vdd at t = 0.

**Runs after the fix** (HEAD's bias, dco and outbuf with the new
duty.sp, schematic, 10 mismatch samples; bias_settle_ns from en):

| corner | folder | duty_pct | f_mhz | bias_settle_ns |
|---|---|---|---|---|
| fast | build/h-duty-fast2 | 48.98-50.15 | 1001.6-1009.1 | 41.3-60.4 |
| tt | build/h-duty-tt-head | 49.12-50.26 | 998.0-1003.2 | 87.0-117.2 |
| slow | build/h-duty-slow-head | 48.56-49.92 | 1002.8-1014.5 | 145.0-195.1 |
| sf | build/h-duty-sf-head | 48.41-49.45 | 1001.5-1005.9 | 87.9-114.0 |
| fs | build/h-duty-fs-head | 50.06-51.19 | 998.5-1006.5 | 88.5-122.2 |

No run went through true gmin stepping. At tt the option never acts: the
old bench on HEAD (build/h-duty-tt-before) gives the same ten values, and
samples 1 and 5 the same printed measures to the last digit (bias.spice is
unchanged, so vbp's settled value is too). Fast sample 5 now picks
header 1: its header-0 band 0 at fine 128 is below 1000 MHz once read from
the true point.

**Open.** Other fast runs print "True gmin stepping completed" too and may
start from such a point: the divider bench (build/v3-divider-fast) and the
loop bench's fit_header1-3, delays, t1 and t2 decks (build/dev-loop6-fast).
The search windows (2 ns + 33 periods of 0.8× the header's band-0 frequency)
are short when header 1 is picked and fine 255 is slow: with the tree's
uncommitted dco.spice (header legs 80 and 170 units) tt sample 8 stopped
with "no oscillation in the fine trim" (build/h-duty-tt, not a run of
HEAD's DCO).
