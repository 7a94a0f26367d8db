# model: a step at fine 128 that a wide fine bank does not have

**Seen.** With the hold repair's wide fine bank (attempt 2, note
dco-hold-drift) and Kdco-hat read at the lock code (note
acq-kdco-lock-code), the model bench gave bandwidth 5.14 MHz at tt and 5.09
at fast (3.27 at slow; limit 2.4–3.6; build/signoff/n40-model-tt, -fast,
-slow, model). At tt, N = 19.875, the pair read fine 120 and 152 and the
loop locked at 136. The model's DCO put a step of −4.7 LSB (faster) at
fine 127 → 128, so its slope near 136 was 1.2 times the pair's average.
The transistors have no such step: a scratch copy of the model bench's DCO
deck (header 1, band 12, tt, not kept) read 1.09, 1.08, 1.02 and 0.93
pair-LSBs for the steps 126 → 127 → 128 → 129 → 130.

**Cause.** The model's period is linear in the bits, each fine weight read
with that bit alone from fine 0. The ring's period grows less than
linearly with the fine load, so the MSB alone (half the bank) reads 2.5%
less than the other seven bits' sum plus one LSB; summed linearly, that
becomes a step at the MSB carry. The step grows with the square of fine's
span, so it is far larger with fine spanning a fifth of f than with the
landed bank (about a twelfth).

**Fix** (with attempt 2, not landed): the model's period linear in the bits
plus a square term in the fine code; the model bench also reads all eight
fine bits together, takes the square term's coefficient from it and lowers
each bit's weight by the term's share, so that every bit alone and all
eight together read as measured (a key dco_qfine in the model's table;
−5.5e-7 at tt, header 1). The bandwidth then read 3.81, 4.33 and 3.55 MHz
at tt, slow, fast (build/signoff/n40b-model-*, model): still above 3.6 at
tt and slow. With the fine weights made exactly binary in a copy of the
tables, the transfer read 0.78, 0.81, 0.69 at 3 MHz (tt, slow, fast), so
the rest comes from the code-to-code spread of the fine step (the
transistors: ±8% over 126–130) with a step of 0.82–0.90 MHz, which the
loop's small phase errors move by one code or less.
