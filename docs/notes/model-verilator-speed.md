# loop model: the Verilated logic 50 times slower with every signal public

Seen: the first build of the loop model (model/) took about 1 s of CPU for
40 us of lock from reset at tt (build/mdev, a development table); the spur
and jitter records (600-700 us each) would have taken 15-20 s each, some
40 runs a corner. perf: 80% of the time in Verilator's trigger evaluation,
comparing an 8 x 128 unpacked array on every eval.

Cause: the build made every signal readable (--public-flat-rw) so that the
model could print what the logic sees each reference cycle. The TDC
decoder's priority tree (rtl/first2.sv) keeps its levels in unpacked arrays
marked split_var; a public variable is never split, so Verilator kept the
arrays whole and re-evaluated them as a trigger on every clock edge.

Fix: only the signals the model prints are public (model/loop/public.vlt:
eps, phi_e, phi_ok, g, loop_on, the triangle's sweeping, the sequencer's
state, cause, reading and Kdco-hat). The same lock from reset now takes
0.02 s, with the same figures to the last digit.

A second cost of the same kind: the spur measurement (model/meas) took its
DFT bin by bin, about 10 s for a 34,000-sample record; it now uses the FFT
that the phase-noise estimate uses (0.4 s for the whole spur run), and the
known-answer tests give the same figures.
