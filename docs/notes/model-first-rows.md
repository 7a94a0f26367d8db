# loop model: the first rows, and the three that miss

Seen: the model bench (`signoff sim signoff/olispan.toml model`: `make
model` at tt, build/signoff/model; slow and fast, build/signoff/model-sf;
model, from the corner's own tables) locks from reset in 12.9-14.5 us,
tracks the spread within 0.0055-0.0072% of the carrier, and holds the
bandwidth at 3.14 MHz tt, 2.91 slow, 3.27 fast with 0.39-0.51 dB of
peaking. Two rows miss.

The bandwidth moved on the way. The first runs (build/mf, mf_slow,
mf_fast) took the fine bits' weights at header 0 for every header, and a
30 ps REF modulation whose tone fits scattered by about 10% over the TDC's
quantization: 3.85 MHz at tt. With 60 ps over 20 us the same table gave
3.60 MHz, and with header 1's fine weights measured (the lock header near
1000 MHz at tt) 3.14 MHz: the loop gain is the DCO's local slope over the
chord that acquisition reads as K-hat_dco, so a table off in its fine
weights moves the bandwidth.
- spur: -31.5 dBc at tt, -30.8 slow, -35.3 fast (limit -35), at fractions
  1/4096 from a whole N (12.2 kHz), dither on; -28 to -31 dBc with it off.
  The model's TDC carries each flop's threshold for the edge it sees
  (seed 1): rising edge 61.3 ps on odd taps against 80.7 on even ones at
  tt, 85.1 against 112.9 at slow, so the quantizer is two taps wide, and
  the flops' offsets leave INL harmonics near whole N. Repairs: the TDC's
  flop (one decision point for both edges) and the per-tap position table
  that the logic learns (acquisition repairs); the fine word's
  sigma-delta there too.
- jitter: 29.1 ps at slow (25.0 tt, 22.9 fast; limit 18), noise on, dither
  on, 1000 MHz. The DCO's estimate is -79.6 dBc/Hz at 1 MHz at slow
  (figure of merit -132.8 dB), flat white FM to 4-8 MHz with a 1/f^3
  corner near 120-240 kHz: vv carries 94-99% of it up to 1 MHz, from the
  bias's own devices, whose current the header legs copy 60-99 times.
  In band the loop leaves -84 dBc/Hz, which alone integrates to about
  25 ps. Repair: the DCO's header and bias (a quiet vbp: its noise
  filtered, the mirror ratio).

The bandwidth's margin is the acquisition repairs' to keep: K-hat_dco is
still the chord, and alpha and rho are still set for 3.23 MHz with the lag.

None of these comes from the model's own construction as far as seen: the
lock run at tt with the logic's trace (olmodel --trace, 60 us, build/mdev)
shows g at 0.02546 UI a tap against the table's effective tap over the DCO
period, 0.02556 (-0.4%), and lock held from its rise at 14.5 us to the end.
The other corners' traces were not read.

Not yet shown: the model against the transistor runs (agree_phase,
agree_freq). A first comparison with run S of the CI of acfda02 at tt
(build/mdev/agree) put the model's DCO 1.2% fast at S's lock code (header
1, band 11, tuning word 119): the linear-period table errs by up to 1% at
codes within 796-1000 MHz (model_dco_fit_err_pct, 7% at the far codes), so
the model slipped cycles where S settled. The comparison needs a DCO table
true to about 0.1% at the lock codes before it means anything.
