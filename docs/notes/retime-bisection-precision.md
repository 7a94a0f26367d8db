# retime: bisecting the aperture below 1e-3 ps

Cause: ngspice's control language turns a number into text ("$&x") with six
significant digits, so a source delay near 0.5 ns set through
`alter @vr[pulse] = [...]` moves in steps of 1e-15 s; the bisection stalled
at 1e-3 ps from the aperture and its last points repeated the same clock-to-q.
A failed `meas` also leaves the vector of the previous run in place, so a
"no crossing" test on it read stale data and the first coarse search walked
to the wrong end.

Fix: the fine bisection keeps its bounds as vectors in the const plot (full
double precision) and moves REF by a DC step in series with its ramp source
(`alter Vfine dc = vector`, which keeps full precision); on the linear 1 ns
ramp a step dV moves every crossing by exactly dV/(vdd/1 ns). The sampled
value is read with `find ... at=` (always defined), and a run that stops
early is caught from the last time point.
