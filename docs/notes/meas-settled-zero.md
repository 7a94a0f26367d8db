# meas: a zero printed for a settling time not measured

Cause: `phase --allow-settled` on a sequence that never leaves ±W printed
`settle_us = 0`; a bench reading settle_us would have taken a measurement
that did not happen for a pass.

Fix: that case prints `settled_from_start = 1` and no settle_us line, so a
script that needs settle_us fails; without --allow-settled it is an error
("no step in the window"). Test: "cli phase --allow-settled: no settle_us
line, flagged".
