# refbuf: the first edges after start-up are not periodic

Cause: the Schmitt's deciding node xn carries 0.5 pF (kT/C) and is recharged
through the feedback device MN3 as a source follower, whose current tails off
near its final level; after the DC start the first few rising edges fire
from a different xn than in periodic steady state (40 ps apart at tt), which
the first bench read as dither steps of -8 to +35 ps.

Fix: MN3 made stronger (2.5/0.5) so xn settles within a half cycle, and the
bench measures after ten cycles of warm-up; cycle-to-cycle delay then repeats
to 0.1 ps and code 0 reads the same before and after the code sequence.
