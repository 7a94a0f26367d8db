# Runs T1 and T2 started far from their placed phase error

**Seen.** First runs T1 and T2 of the rewritten loop bench at tt (schematic,
first-landing DCO): placed for −0.15 and +0.15 UI, they closed +0.415 and
−0.082 UI from the lock phase.

**Cause.** REF was placed by the edges of the fit deck's DCO started from its
operating point, but the DCO in the run's deck started 4.0–4.4 ns later: the
logic's bridges do not hold their reset values at the operating point (they
read 0: en low, every code 0) and set them only at the logic's first event,
so the ring in the run starts when the bias comes up after that event. The
frequency agreed (edges 10 to 150 kept the same offset within 0.1 ns); the
start did not. (The note "loop-dco-fit-startup" took the bridges to hold the
reset values at the operating point; they do not.)

**Fix.** The T deck pauses at 35 ns, before REF's first edge, reads its own
ring's last rising edge, shifts REF and the reset by the ring's offset
against the fit deck (modulo one period) with `alter`, and resumes
(benches/loop_t.sp). Each run prints the phase error it actually closed with
and fails if that error lies inside the lock window or has the wrong sign.
