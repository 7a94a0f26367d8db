# meas: REF-edge origin lost to rounding

Cause: with --ref the origin was "the first REF rising edge at or after t0".
A REF edge placed at t0 was interpolated a few 1e-21 s before t0, so the
origin became the next REF edge: settle_us read 0.02 µs short (1.32 instead
of 1.34) and the sampled sequence was one reference period shorter than the
timeline one. Found by "cli phase --ref: settle_us".

Fix: the origin is the REF rising edge nearest to t0, and an error if none
lies within half a reference period; samples are counted from that edge
(k = 0) even when the window starts later. Tests: "phase ref: same sample
count as timeline", "cli phase --ref: settle_us", "cli compare: timeline vs
ref dumps".
