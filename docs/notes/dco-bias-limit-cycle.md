# dco: the bias core's limit cycle modulated the DCO's period

**Seen.** Inside the specification's range the Vgs/R bias did not hold vbp
still: its core (MN1, the MN2 follower onto R, the MPa/MPb mirror) ran in a
limit cycle of about 200 MHz, which vbp carried into the DCO's period. The
bench dco_bias (the code for 1000 MHz, the DCO loaded as in the analog top,
read 300–450 ns; `signoff sim signoff/olispan.toml dco_bias`,
build/signoff/b37-pre, schematic) gave on the landed bias, as node x's
peak-to-peak and the period's spread about its trend:

| point | x | period |
|---|---|---|
| sf, 1.8 V, 27 °C | 271 mV | 1.07% |
| ff, 1.89 V, −40 °C, passives high (ff_rhigh) | 95.5 mV | 0.61% |
| tt / ss / ff, 1.89 V, 27 °C | 409 / 381 / 1.03 mV | 1.88 / 1.70 / 0.03% |
| tt / ss / ff, 1.89 V, 125 °C | 566 / 567 / 451 mV | 2.95 / 3.08 / 2.36% |
| tt, slow, fast | 0.014–0.10 mV | 0.045–0.056% |

(ss with the passives high and ff with them low, as at slow and fast.) Rows
x_bias_still and x_period_still missed at sf and ff_rhigh, their _hv rows
at every 1.89 V point. The loop still locks through it; the benches before
read only mean frequency and duty, and the model's DCO decks hold vbp.

**Cause.** The core loop's only compensation was Cx, about 0.17 pF on its
high-impedance node x: too little phase margin at high supply, hot, or
with high-value resistors. Scratch runs of the same deck with Cx's units
scaled, the other devices unchanged: two units still cycled at tt and ss
(passives high), 1.89 V, 125 °C (468 and 501 mV); five held at those two,
at ff_rhigh and at sf (x under 0.05 mV).

**Fix.** Cx is ten units of the same device, about 1.7 pF (spice/bias.spice),
twice the five that held. The operating point does not move (Cx is open at
DC; an op at ss, 1.71 V, −40 °C, passives high, matched the landed bias's
to 0.1 µV), so vbp and the devices' headroom stay as they were. After:
- dco_bias (build/signoff/b37-fix): x 0.008–0.038 mV and the period's
  spread 0.018–0.077% at every point above; at fs and the crossings
  cold_ss, hot_ff, hot_ff_lv and ss_rlow, at their own points and at
  1.89 V, 27 and 125 °C, x at most 0.054 mV and the spread at most 0.11%
  (build/signoff/b37-bias-x);
- start-up from en at tt, slow, fast, sf, fs and the five crossings
  (scratch deck: bias and DCO loaded as above, header 0, band 0, fine 128,
  en rising at 10 ns): the ring's first edge 123–192 ns after t = 0, its
  frequency within 0.61% of the settled one (720 ns) by 300 ns and 0.14%
  by 450 ns, as the landed bias's to 0.002% at tt and cold_ss;
- dco bench (build/signoff/b37-dco): drift +0.57, +0.36, −2.11 LSB at tt,
  slow, fast; header settle 0.004, 0.027, 0.010%; power 5.93, 4.83,
  4.76 mW; tc_1000 1.016, 1.107, 0.973;
- dco_ends at the five crossings, both temperatures
  (build/signoff/b37-ends-x): x_cover least +32.2 MHz (ff_rhigh, −40 °C),
  range 493.9–3172.6 MHz, x_cover_w12 down to −292.2 MHz, as before;
- model bench, landed bias then this one, on the same machine
  (build/signoff/b37-model-tt-base, -slow-base; b37-model-tt, -slow):
  jitter 24.93 → 24.96 ps at tt, 29.25 → 28.75 at slow; spur −32.14 →
  −31.16 dBc at tt, −30.67 → −30.42 at slow; bandwidth 3.17 → 3.09 and
  3.01 → 3.07 MHz, peaking 0.52 → 0.26 and 0.51 → 0.31 dB. Its DCO decks
  hold vbp at its DC value, which Cx does not move; their tables differ by
  the readings' spread (the two lowest fine bits' weights by up to about 10%,
  the base periods by 1e-4), which the spur and peaking follow. No listed
  miss moved by a tenth of its figure (the spur at tt by 0.98 dB of 32.1),
  so the fix stays;
- CI run of eacf9a2: every row of the bench met; x_hold (a listed miss
  outside this issue's list) −7.87, −9.13, −7.81% at tt, slow, fast
  (−4.90, −7.13, −7.81% before): the cycle had slowed the ring at 1.89 V,
  inside the hold bench's readings (note dco-hold-drift); the spur at fast
  −33.8 dBc (−35.3 before), which this run's table gives −35.4 with the
  fine weights of the table before (olmodel, scratch): the model's fine
  weights' readings, not the circuit (pending model-fine-weights).
