# Run S at fast: too slow for the bench's 60 minutes

**Failure.** In the CI run of commit 4e7ca36 (.ci/run on a clean clone) run
S at fast reached 1.948 of its ~2.03 µs when the loop bench hit its
60-minute limit: S at fast alone needs about 58 minutes (note
ci-loop-time-limit).

**Where the time goes** (400 ns copies of S at fast from its own run folder,
the logic's lock stop off, build/dev/sx, one ngspice thread each, on a
machine running five other decks):

| copy | change | wall | points | iterations | the logic's readings against e0 |
|---|---|---|---|---|---|
| e0 | none (bypass, trap, trtol 7, 50 ps ceiling) | 509 s | 27,905 | 150,382 | — |
| e1 | 100 ps ceiling | 503 s | 27,471 | 149,550 | g differs by 2% (21,399 against 20,971) |
| e2 | vntol 0.1 mV, abstol 0.1 nA | 450 s | 27,840 | 142,791 | eps and per alike within one tap |
| e3 | e2 and trtol 10 | 311 s | 21,309 | 123,277 | per 46 against 48-50 taps, g 8.7% off: rejected |

S simulates ~47 ns a minute at fast on a free core, 58 points a nanosecond
(45 while REF is high and the TDC's chain stands, 71 while it runs), steps
mostly 10-20 ps: the step is set by the truncation error of the switching
nodes, not by the ceiling (e1) nor mainly by d_osc's breakpoints.

**Fix.** Two changes that keep the design and the readings:
- the deck's tolerances vntol 0.1 mV and abstol 0.1 nA (e2, 12% less CPU;
  the signals are volts and tens of µA);
- the logic's lock indicator rises after 16 cycles inside ±1/16 UI, the
  loss rule's own 16-cycle window, instead of 32 (rtl/lock_detect.sv):
  about six of the loop's time constants at 3.1 MHz, so a phase still
  swinging through the window does not raise it. S ends 1 µs after lock
  rises (at 1.5 µs at the earliest), so it ends about 0.32 µs earlier:
  ~1.7 µs at fast in place of ~2.03.

Together about 30% less CPU for S at fast. trtol stays 7 (e3 moves the
TDC's readings) and the 50 ps ceiling stays (e1 moves g).

**Result.** CI run of commit b47f327: S at fast ended at 1.688 µs (lock at
0.688 µs) after 34.7 minutes (tt 28.6 to 1.668 µs, slow 25.5 to
1.710 µs), settle 0.310 µs at each corner.
