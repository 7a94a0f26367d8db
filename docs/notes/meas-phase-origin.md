# meas: phase origin moved by the sampling window

Cause: `olmeas phase --from T` took the DCO edges only inside the window, so
the edge count started at the first edge after T instead of the first edge
after t0; with T = 3 µs and t0 = 1 µs the final value read −2000.45 UI
instead of −0.45 (the 2000 edges between t0 and T were lost), and the
first sample moved to the first edge after T. Found by the known-answer test
"cli phase --from 3e-6".

Fix: phase and counts take DCO (and REF) edges over the whole file; the
window only restricts the sample times (and the default threshold). The
library header says phase_error() needs every edge from before t0. Tests:
"phase: window from 3 us keeps the origin", "cli phase --from 3e-6",
"cli phase --ref --from 3e-6".
