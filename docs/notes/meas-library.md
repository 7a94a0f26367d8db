# Measurement library and olmeas

Sources: model/meas/ (wrdata.hpp/.cpp: reader; measure.hpp/.cpp:
measurements), model/tools/olmeas.cpp (CLI), model/tests/test_meas.cpp
(known-answer tests), model/tests/data/ (a file written by ngspice-45 from
ngspice_small.cir). `make -C model` builds build/model/olmeas and
build/model/libolmeas.a; `make -C model test` runs the tests. C++17, g++ -O2,
standard library only.

## File format read

ngspice `wrdata FILE vec...` after `set wr_singlescale` and `set wr_vecnames`
(checked against ngspice-45 output): a header line of names, the scale first
(`time`), then rows `time v1 v2 ...`, 9 significant digits by default
(`option numdgt=12` gives more). Names are as written in the wrdata command
(`v(xdco.out)`, `xdco.out`, `out`). A vector is selected by exact name, else
case-insensitively, else with `v(x)` and `x` taken as the same; two matches
are an error. Errors, never skips: no header, a scale repeated in the header
(file written without wr_singlescale), a row with too few or too many fields,
a field that is not a complete finite number (nan, inf, a cut exponent),
time that decreases (equal times are accepted: 9 digits can repeat a time
near a breakpoint), a blank line followed by data, fewer than 2 rows, an
unknown vector.

## CLI (stdout `name = value`; exit 1 on an error, 2 on a usage error)

Times are seconds, except `--hold` (microseconds). Thresholds default to
(min+max)/2 of the vector over the window and are printed (`thr`).

- `olmeas freq FILE VEC [--from T --to T --thr V --hyst V]` → freq_hz,
  freq_mhz, period_mean_s/min/max/std, edges (rising edges in the window,
  needs 2).
- `olmeas duty FILE VEC [...]` → duty_pct (sum of high times / sum of
  periods, rising edge to rising edge, exactly one falling edge in each),
  duty_min_pct, duty_max_pct, cycles.
- `olmeas phase FILE VEC --n N --fref 50e6 --t0 T --window W_UI --hold H_US
  [--ref REFVEC --ref-thr V] [--from T --to T] [--dump OUT] [--allow-settled]`
  → samples, t0_us, first/last_sample_us, final_ui, final_ui_wrapped,
  hold_dev_ui, hold_samples, freq_err_ppm (least-squares phase slope over the
  hold / (N·f_ref)), freq_err_ppm_ends (end points of the hold), settle_us
  (last sample outside ±W of the final value, from t0), settle_abs_us.
  Settling not reached (a sample outside ±W within the last H) is exit 1,
  after the frequency lines. A sequence that never leaves ±W is exit 1 too
  ("no step in the window"); with --allow-settled it is exit 0 with
  `settled_from_start = 1` and no settle_us line.
- `olmeas counts FILE DCOVEC DIVVEC [--expect FILE --offset K] [--from T --to T
  --thr V --div-thr V]` → cycles, count_min, count_max, counts (first 64),
  and with --expect count_errors and first_error_cycle (-1 if none).
- `olmeas compare A B --scale S|ref [--col err_ui] [--from T --to T]
  [--hold H_US]` → rms_pct, rms_diff, scale, samples.
- `olmeas spur DUMP [--min-hz F --from T --to T]` → spur_dbc, spur_hz,
  bin_hz, samples.
- `olmeas jitter PROFILE --f0 F --f1 F --f2 F [--col NAME]` → jitter_ps and
  `jitter_kind = estimate from a phase-noise profile`. PROFILE: header line,
  then `f L_dBc_per_Hz` rows.

## Definitions

- Edges: linear interpolation between the two samples around the threshold;
  rising is v[i-1] < thr <= v[i]. With --hyst h an edge needs the signal to
  go from below thr-h/2 to thr+h/2; its time is the last thr crossing before.
- Phase (design review R1): DCO phase at t = j − j0 + (t − e_j)/(e_{j+1} − e_j),
  e_j ≤ t < e_{j+1}, j0 = first DCO rising edge at or after t0; error =
  phase − N·f_ref·(t − t0), sampled at t0 + k/f_ref, so err(t0) is in (−1, 0]
  UI. With --ref the samples are the REF rising edges from the one nearest to
  t0, and the ideal phase at the k-th is N·k. Edges are taken over the whole
  file; --from/--to restrict the samples only. Unwrapped: the edge count
  carries whole UI.
- Final value: mean over the last H µs of the samples; needs 3 samples there.
- Dump (--dump): header `t_rel err_ui`, rows t − t0 and error; the same
  format is read by compare and spur, and the loop model can write it.
- Counts: DCO rising edges in (d_j, d_{j+1}] for consecutive divider rising
  edges d_j at or after --from. Alignment rule: cycle i is compared with
  line i + K of the expected file (K = --offset, default 0); the file must
  hold at least K + cycles integers, extra lines are ignored.
- Compare: each sample of A in the window is matched to the nearest sample
  of B (farther than a quarter of A's median spacing: error); with --hold
  each sequence's mean over its last H µs in the window is subtracted first,
  which removes the whole-UI ambiguity of the phase origin between two runs.
  --scale ref uses the largest |A| in the window.
- Spur: Hann-windowed DFT of 2π·err (mean removed), samples uniform within
  1%; level 20·log10(θ/2) dBc at the largest local maximum at or above
  --min-hz (main-lobe power of 3 bins).
- Jitter: L(f) straight in dB against log f between points; σ = sqrt(2∫10^(L/10)
  df) rad; jitter = σ/(2π f0). Always labelled an estimate.

## Tests (make -C model test; last line `N passed, N failed`)

Synthetic trapezoid and sine waveforms with random steps (0.5–1.5× a nominal
step, like ngspice's adaptive step) and known edge times: frequency 937.5 MHz
and an 800 MHz sine; duty 30% at the mid threshold and at 0.5 V (ramp shift
known); hysteresis against a glitch; a phase step (N = 20, ε ↦ ef + A·e^(−t/τ))
with known settling sample, final value and ±5 ppm; R1's mirrored lock
(N = 19.96875 locked at 20.03125: 3129.89 ppm, not settled); REF-edge sampling
equal to the timeline; divider counts of random moduli 14–22; compare,
spur (−30.06 dBc tone) and jitter (flat and −20 dB/dec profiles) known
answers; the ngspice-written fixture (1 GHz 30% clock, 250 MHz divider).
Wrong inputs must miss the known answer by more than the tolerance: doubled
frequency (freq, phase ppm, counts), all crossings taken as rising (half
period), inverted waveform and swapped rising/falling (duty 70%, phase
+0.5 UI, divider falling edges), alignment off by one, doubled spur amplitude
and carrier. Garbled files end in an error in the library and exit 1 in the
CLI: rows swapped, a block moved, truncated last line, cut numbers, nan,
−nan, inf, NaN time, missing or extra column, unknown vector, no header,
no wr_singlescale, blank line, header only, empty file, text row, flat
waveform, one edge. Mutating the library (×2 on frequency, rising pushed as
falling and back, low time for high time, fraction reversed, origin dropped,
NaN accepted, decreasing time accepted, counts rounded to even, ppm sign,
first instead of last outside sample, spur and jitter by a factor 2) makes
the suite fail in every case (2 to 33 failures; short rows accepted: crash).
