# Run S ran 1 µs past its settling on the detector's phase rule

**Seen.** Loop bench at tt with the DCO of this issue (signoff sim, folder
build/signoff/dev-loop-tt, schematic): run S settled 0.310 µs after reset
(settle_us, from DCO edges), but it ended only at 2.108 µs, and cost 35.9 CPU
minutes against 26.8 in the landed CI's S at tt, which ended near 1.7 µs. At
fast on a machine loaded to 10 (build/signoff/dev-loop-fast) S had reached
1.15 µs after 30 minutes. With the duty bench's runs ahead of it in signoff's
queue, an S that long leaves the loop bench no room inside its 60 minutes.

**Cause.** S ran until 1 µs after the lock detector's phase rule held (16
cycles within 1/16 UI), and that rule held only from 1.108 µs. The logic's
trace (s/trace.txt) shows why: at N = 19.875 the REF edge walks the TDC taps
in an 8-cycle pattern, and in that pattern the reading at tap 2 gave a phase
error of −74496 (−0.071 UI) in cycles 31 and 39, while the other seven
cycles lay within −0.051..+0.006 UI. Each such cycle restarted the rule's
count. The DCO edges never left the 1/16 UI window after 0.31 µs: the
outlier is the TDC's reading near a tap whose flop threshold differs from
its neighbour's (note tdc-flop-offset), not the loop's phase.

**Fix.** The end of S no longer waits on the product's detector. The bench's
co-simulation top (benches/cosim/loop_top.sv) gives `settled`: 16 cycles,
once the loop is on, with the logic's phase error within 1/8 UI. S ends 1 µs
after it, at 1.5 µs at the earliest and at the cap (2.6 µs) at the latest,
as before. The judged figures are unchanged: settle_us and freq_err_ppm come
from DCO edges against the ideal timeline, with the lock held at least 1 µs
to the end of the run; an S that ends too early for that hold gives no
settle_us and fails its row, so the looser end rule can cost a run but can't
pass one. The loop bench prints s_end_rule_us; the lock plot marks it.
