# logic: a step of N by exactly 1/2 in manual mode parks on the f_ref/2 alias

Found by the logic bench (an early form of case walk): locked at N = 19.5
in manual mode (CAL_EN clear), NFRAC written to 20.0. The DCO stayed at
19.5·f_ref: 972.5 and 977.5 MHz alternating, phi_e alternating -0.222 and
+0.232 UI (eps 11 and 29 of 39-40 taps) about a zero mean, so the integral
had nothing to act on and ftune alternated 122/134.

Cause: with the new N's R, the old frequency is an alias of the wrapped
detector at f_ref/2 (the phase advances 1/2 UI a cycle against R, seen as
+-1/4 UI about 0). No coding error: the phase path is as the plan writes it.

Fix / standing: the count rule keeps lock low on it (no false lock), and
with CAL_EN set the sequencer's lock time-out (768 cycles) re-acquires. In
manual mode nothing pulls the loop back; docs/registers.md says so. Steps
well under 1/2 recover (1/8 in the bench's case lock); case walk steps N by
1/64 to the whole value.
