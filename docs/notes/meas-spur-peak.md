# meas: spur search failed on a spectrum without a peak

Cause: the spur search accepted only bins at least as large as both
neighbours, counting the bin below --min-hz; a sequence whose spectrum falls
monotonically (a settling step response) had no such bin and ended in "no
bin above 100000 Hz".

Fix: neighbours below --min-hz do not count, so the lowest bin can be the
maximum; a spectrum without a peak is then reported at its largest bin,
which overstates a spur rather than hiding one. Tests: "spur: on-bin",
"off-bin", "cli spur: 0.005 UI tone".
