# LMS: the sign of the dither step's update

Cause: the plan's loop equations write gd <- gd - mud·phi_e·(d - 3/2).
With phi_e = wrap(g·eps - R - 1/2 - gd·d) and REF delayed by d·tau_d in
refbuf, g·eps gains gd_true·d while gd·d is subtracted, so phi_e carries
(gd_true - gd)·d: a gd too small leaves phi_e correlated with d - 3/2, and
gd must rise. The plan's minus would drive gd away from gd_true.

Fix: rtl/lms.sv updates gd <- gd + mud·phi_e·(d - 3/2) (and g <- g -
mu·phi_e·(r - rbar), the plan's sign, from the same argument: a g too large
adds (e/g)·r to phi_e). The plan says the signs are proven by the logic
bench; its case lms (N = 19.5, dither on) is that proof, and a planted copy
with either sign reversed must fail it (tb/run_planted.sh).
