# The ten-cycle runs start with a frequency error

**Seen.** In the CI run at tt, T2 (N = 20) closed its loop with the DCO
about 6 MHz below 1000 MHz (−0.12 UI a cycle at first), although the fit put
the preset word at 1000 MHz; the phase error reached the detector's wrap in
the seventh cycle. Near ±½ UI the sign of a phase error is undefined, and
the sign count marks those cycles as errors.

**Likely cause (not yet shown by a run of its own).** The fit reads the DCO alone from 60 to 75 ns
after start, while the runs close the loop at about 140 ns: the varactor
pairs whose switches are off have floating bodies that keep drifting after
75 ns, and the loop deck loads the DCO's output stage more than the fit deck
does. Also, T1 at 794 MHz is judged against the lock phase of the 994 MHz
settling run unscaled, about 0.1 UI off (the refbuf and TDC-clock delay is a
time, not a phase).

**Fix (open, next issue).** Fit the preset words from the DCO as loaded in
the loop and at the time the loop closes, scale the lock phase with
frequency for T1, and leave out of the sign count the cycles within the
lock window of the wrap.

**This issue (F7).** The fits now read the DCO as the loop loads it, and the
T presets are read at the closing time (fit deck, one correction by the
fine slope). That was not enough: in the loop bench at tt (build/dev-loop5,
`signoff sim signoff/olispan.toml loop --corner tt`), T1's open-loop DCO was
still 0.99 MHz from N·f_ref before closing (the run fails past 0.5 MHz) and
T2 started −0.07 UI from its lock phase where it was placed for +0.15 UI
(T1: +0.31 UI where placed for −0.15). Two causes: the fit deck's loads are
estimates, and the transistor DCO's frequency wanders by about ±2 MHz over
hundreds of nanoseconds at constant codes (a copy of the fit deck held at
one word for 700 ns, tt: 996.7 to 1000.3 MHz in 20 ns windows; note
dco-drift); and the lock-phase estimate (refbuf delay plus the TDC's clock
delay) misses the TDC's own offset, by up to 0.46 UI.

**Fix.** Each T run first probes its own deck: the same deck, codes and
REF, with the logic's loop enable reset to 0, run to just past the closing
edge. The probe's DCO frequency over the three cycles before closing sets
the word (by the fine slope, up to two probes), and its phase error at the
closing edge, against the lock phase that its own TDC words locate (as the
run's measurement does), moves REF. The deck is deterministic, so the run
then starts where the probe showed. Results: README (CI run).

**This issue, fourth attempt.** The CI run of commit c4b6957 showed why
the probes did not hold: T2 at tt read 0.28 MHz off in its probe and
0.94 MHz off in the run at the same word, because REF was moved after the
probe and the transistor DCO's wander was chaotic. The wander was ngspice's
device bypass (note dco-bypass-wander): the fit deck and the T deck now run
without it, and the ring holds its frequency. And the T run now repeats its
last probe exactly (same deck, word and REF; the logic's outputs differ
only once the loop closes), so a probe that shows the start within bounds
(open loop within 0.48 MHz of N·f_ref, start error of the placed sign
between 0.08 and 0.30 UI) is the run's own start; a probe outside them
moves the word and REF and probes again, twice at most. The REF edge whose
word closes the loop is read from the probe (T1 at fast, whose TDC span
holds a whole 1.26 ns period only at some phases, can close up to three
edges after J_CLOSE). The T decks also pause later (note loop-op-start).
Results: README (CI run).

**This issue, fifth attempt.** In the CI run of commit 4e7ca36 the probes
repeated exactly (T2 at slow read its probe's 999.736 MHz to the last
digit), but at slow the first probes read 3.7 and 4.8 MHz low because the T
deck's bias still settled from its start (note loop-t-bias-settle), and two
probes of ~14 minutes each before a ~20-minute run did not fit beside S in
the bench's 60 minutes. Now the T deck and the fit deck that reads its
preset word both start settled (the logic's reset state at the operating
point, the bias voltages preset), and the probes are gone: the T run's own
open-loop part is the probe, and only a run outside the bounds runs again
(once, with word and REF moved). The deck ends ten cycles after the logic's
loop_on rises (the bench top's closed output), so the three spare cycles
the probes allowed for a late close are simulated only where the close is
late. Dev runs of this change (signoff sim ... loop, T1 and T2 only at tt
and slow, the whole bench at fast; build/dev/ttt, tslow2, lfast): every T
run passed on its first try, open loop within 0.12 MHz of N·f_ref, start
errors −0.191 to −0.201 UI (T1, placed for −0.15) and +0.103 to +0.126 UI
(T2, placed for +0.15), 0 count errors and 0 sign errors at each corner,
each run 16-18 minutes at slow and tt (nice 10, beside other runs).
