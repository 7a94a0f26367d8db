# loop bench: the trace's REF count fell behind in run S

Seen: the loop bench at tt on the logic issue's RTL (a scratch run,
/tmp/looptt, not kept) stopped run S with "R = 262144 at REF edge 31, not
the value J_R = 2 predicts". The logic's R was right (it stepped by 7/8 every
cycle); the bench's REF counter in benches/cosim/loop_top.sv (nref, counted
on ref_clk's rising edges) had missed REF's rising edges at 665.1 ns and
985.1 ns (the ngspice wave's refsrc crosses there; the trace's ckr edges
were every 20.1 ns), so the trace's rows after them were indexed a cycle
early. T1 and T2 of the same run counted every edge.

Cause (not confirmed by a reduced case): d_cosim passes the SPICE side's
input events to the logic from a queue, and when the logic produces an
output inside a time step (the behavioural divider's output, 0.15 ns after
a DCO edge) it cuts the step short and drops the queue's remaining events
("in an alternate future", ngspice's src/xspice/icm/digital/d_cosim, read,
not copied). ref_clk is one of those inputs. The logic itself never reads
REF (ckr, the TDC word and div are its clocks and data); ckr's edges all
reached it (the trace's rows are one a ckr edge, 20.1 ns apart) and S's
figures were unchanged: settle 0.310 us, the phase rule held from 0.668 us,
as in the CI run of b47f327.

Fix: benches/loop.py indexes each trace row by time (REF's edges at t0 +
k*T_REF at the logic's input) and keeps the counter's value beside it; a run
whose counter fell behind logs how many rows differ. The same S folder then
measures settle_us = 0.3100, freq_err_ppm = 19.2, s_phase_lock_us = 0.668.
