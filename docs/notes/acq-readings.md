# acquisition: readings off by up to 1.45 MHz, lock at 18.5 us

Cause, found by the logic bench's acquisition cases (tb/tb_olispan.sv,
acq_tt, acq_slow, acq_fast: the dco bench's tables at tt, slow and fast,
N = 20 and 16.5), which print each reading beside the table's frequency:

- Lock came 18.5 us after reset (the plan's budget is 14 us): a reading
  took 61 cycles (32 counting, then 22 waiting for a bit-serial multiplier
  that forms the TDC fraction), the band search read band + 1 a second time
  when its last trial had been that band, and Kdco-hat took two readings of
  its own and a 36-step division at two cycles a step.
- Once the reading's arithmetic was pipelined and the running P-bar's
  divider slowed to one bit a clock (for timing), the readings' error grew
  from 0.12 to 1.45 MHz (acq_tt, band 8: 15.76379 read against 15.79279):
  the fraction F = g·(phase advance) used a g from a P-bar still near its
  two-period seed (each period +-1 tap), because P-bar's smoothing (1/16 a
  period) had not converged and the divider's result was 20 cycles old.

Fix: the multiplies as one carry-save tree and adder, registered a clock
later (rtl/mac_csa.sv); band + 1 is not read again when it was the last
trial; Kdco-hat from fine 0 against the band's own fine-128 reading (one
reading, 128 codes apart as the plan asks; fine 0 is no faster than the
header's band 0 at fine 0, inside the divider's verified range); the
division starts at the quotient's bit 15 (kinv < 2^16 once N(0) - N(128) >
1/2) at one step a clock; SETTLE 4 cycles; P-bar smoothed by 1/4, then 1/8,
for the first eight periods after each seed, then 1/16; the running
divider at two bits a clock. The same cases then read within 0.19 MHz (tt,
slow, fast) and locked at 12.8 us (tt, N = 20 and 16.5), 13.7 us (slow),
12.8 and 13.7 us (fast): lock is the tracking state plus the lock rule's
first 256-cycle count window (5.3 us).
