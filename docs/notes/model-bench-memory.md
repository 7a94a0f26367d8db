# model bench: ngspice killed for memory in CI

Seen: the first CI run of the model bench (.ci/run on a clean clone of
c2942e1, 8 cores, 24 GB) gave the model rows no figures at tt and slow:
"ngspice run tdc_ofs_rise failed (exit -9)". The kernel's log names the
out-of-memory killer: two ngspice processes of 1.9 and 2.1 GB resident
were killed about 11 minutes into make test. Fast finished (its fits took
11.0 minutes beside the other corners, 3.5 alone).

Cause: each corner ran its three TDC decks side by side (the flops'
thresholds for a rising and for a falling edge, and the chain's switching
delays). With the kit's mismatch switched on, each deck holds about 2 GB;
three corners, nine such decks, beside the dco and duty benches' runs,
passed the machine's memory.

Fix: a corner runs its TDC decks one after another (benches/model_fit.py),
beside its DCO, delay and noise decks, so the three corners hold about
6 GB of TDC decks at once. A corner's fits then take about three TDC decks'
time, some 10 minutes alone, and the model bench's hang guard is 30
minutes.
