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
