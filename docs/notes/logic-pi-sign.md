# logic: sign of the tuning correction

Cause: the work order wrote the tuning word as ftune[k+1] = ftune_lock +
round(y*kinv), with ftune rising with frequency. With
phi_e = g*eps - R - 1/2, a DCO that runs ahead shows a larger eps and a
positive phi_e, so that sign raises the frequency further: positive
feedback. (The Olispan architecture writes fine[k+1] = fine_lock +
round(y*f_ref/Kdco-hat) in the DCO's polarity, fine bit 1 = slower, and is
right.)

Fix: rtl/pi_filter.sv uses ftune = ftune_lock - round(y*kinv), and
fine = ~ftune, which is the architecture's equation. The logic bench proves
it: every case locks to N*f_ref within 0.4 ppm. A scratch run with the other
sign fails the lock case (the loop sticks at the detector's wrap, +-1/2 UI,
and after the step to N = 20 lands 6970 ppm off).
