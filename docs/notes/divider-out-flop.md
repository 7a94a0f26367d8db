# Divider: the static output flop lost counts at the top of the F6 sweep

**Failure.** With the divider bench widened to the frequencies that
acquisition's codes may give at the corner (design review F6: 0.8× the
lowest to 1.2× the highest, from the DCO table in the same run), the
first-landing output flop, a static master-slave flop on the input clock,
dropped counts: it lost its sample when a0 fell just after ck0 rose, and it
missed setup at slow above about 1.55 GHz. These runs were made in this
issue's divider work; their folders were not kept, so no count is quoted
here.

**Cause.** The static flop's master closes on ck0's rising edge through a
pass gate and inverter, slower than the TSPC cells that make a0 and c1: its
setup window reaches into the time in which a0 and c1 still move at the top
frequency, and its hold is violated when a0 falls right after ck0.

**Fix.** The output flop is a TSPC flop of the same form as FC0
(spice/divider.spice, section "out"), so it samples o = a0·c1 + c0 on the
same edge and with the same timing as the counter's own cells; the stage-1
pull-ups are widened so xo rises within the ck0 low phase after c1 falls
(the slow corner's critical path), and FB0, FC0 and the a0 and c1 drivers
were widened for the same path.

**Check.** Divider bench at tt (build/v-divider, `signoff sim
signoff/olispan.toml divider --corner tt`, schematic): inputs 349.4 to
1328.9 MHz plus 452 MHz at 125 °C, 172 counts judged, count_errors = 0;
slow and fast in the README's results.
