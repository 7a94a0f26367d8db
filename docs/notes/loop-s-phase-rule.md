# loop bench: run S ends on the lock detector's phase rule

Cause: the logic's lock now needs the divider-edge count right over a
window of 256 reference cycles (design review F11, R3: an alias lock keeps
phi_e small with the frequency wrong). The first window closes 264 cycles
(5.3 us) after the loop closes, past run S's 2.6 us cap; S, which ended 1 us
after lock rose (1.67-1.71 us in the CI of b47f327), would run to its cap,
about half as long again at fast (note loop-s-cost).

Fix: the co-simulation top gives the deck a bench-only output, phase_lock,
the lock detector's phase rule (16 cycles within 1/16 UI, the rule that
raised lock before this issue), and S ends 1 us after it (at 1.5 us at the
earliest); the loop script prints s_phase_lock_us where it printed
s_lock_rise_us. S's figures (settle_us, freq_err_ppm) come from DCO edges
as before; the lock indicator with its count is covered by the logic
bench's cases (lock, lol_alias) and, later, the model's lock runs.
