# dco bench: failed measures and ring start-up

Cause 1: started from its DC operating point with en high, the ring sat at
its metastable point (all nodes mid-rail, ~1.3 V virtual supply) and never
oscillated. Fix: `.ic` on one ring node (released at t = 0) in dco.sp; the
duty bench starts the ring from a real en edge.
Cause 2: a stop time too short for 10 rising edges made `meas` fail, which
signoff counts as a void run even when the deck retries. Fix: the stop time
is set by count (12 periods of 0.7x the last measured frequency, 0.4x after
the switch to wire 1.2) so no measure fails; a run that still fails stops the
deck with an error. Also: the duty bench's 10-90% edges are measured after a
mid-swing crossing (td=) so the trigger and target lie on one edge.
