# dco: which header code, and the fine LSB against the band step

Cause: the fine LSB is a fixed capacitance (a pair of 0.5 x 0.15 um varactors),
so the LSB in MHz falls as the header gets faster (1000 MHz then sits at more
bank capacitance), while the fine range must exceed the band step + 29 MHz
(R7). Taking the band nearest 1000 MHz at any header gave LSB 0.55 MHz at tt
(weakest header); taking the fine margin over all headers gave -9 MHz.
Fix: the operating header is the fastest code whose band 15 at fine 255 still
reaches <= 780 MHz (hdr 1 at tt, 3 at slow, 0 at fast); the bench reports LSB
and fine margin there (fine_margin_all_mhz keeps the all-header minimum).
The band unit (4.2 um x 0.7 um pairs) and fine unit (0.5 um) were then set
for LSB <= 0.5 MHz at tt and a positive fine margin at every corner.
The sequencer must use the same rule (header search at band 15, fine 255).
