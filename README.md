# Olispan

Olispan is a 796–1000 MHz spread-spectrum clock generator IP for the general
clocks of a system on chip, in SKY130 at 1.8 V ±5% over −40 to 125 °C. It is
a fractional-N digital PLL from a 50 MHz reference: an inverter-chain TDC
reads the DCO's phase against REF modulo one DCO period, the phase that the
fractional modulus predicts (R = frac ΣN) is taken off before the filter, so
the MASH 1-1 that drives the divider never reaches the loop filter, and a
digital PI filter, normalised by the DCO's measured gain, tunes a
three-stage ring DCO through binary varactor banks. The requirements are the
Olispan specification; the plan is the Olispan architecture.

## Block diagram

```
ref_in ─► refbuf ──ref──┬──────────────────────────► tdc ── q[N-1:0] ──┐
 (50 MHz, 50 Ω) ▲dith   └──► retime ── ckr ─────────────────────┐      │
                │             ▲ (REF sampled by the DCO)        ▼      ▼
 bias ─vbp─► dco ─dco─┬───────┴──► tdc chain        logic, ckr domain: decode ε,
  ▲ en   hdr,band,fine├──► divider ── div ──┐       φe = wrap(g·ε − R − ½), PI / K̂dco,
  │                   │   TSPC 2/3 ×4 + ext │       lock indicator, registers (APB)
  │                   │        ▲ mod[4:0]   ▼
  │                   │        └── logic, div domain: MASH 1-1, modulus register
  │                   └──► outbuf ─► clk_out
  └── en, hdr, band, fine, dith, mod (through kit buffers) ◄── logic
```

| part | where |
|---|---|
| analog blocks, one subcircuit a file | spice/ (refbuf, bias, dco, tdc, divider, retime, outbuf; the analog top olispan_analog.spice) |
| logic (SystemVerilog, top olispan_ctrl) | rtl/ |
| logic bench and reset test (Icarus) | tb/ |
| ngspice benches and the loop script | benches/ |
| measurement library (C++) and its known-answer tests | model/ |
| sign-off configuration and open items | signoff/ |
| review table, notes, interfaces | docs/ |

## Results

Every figure below is a **schematic** figure: no block is drawn or extracted
yet. "CI run" is `signoff run signoff/olispan.toml` as CI runs it (make test,
.ci/run on a clean clone of commit 1b5d441, whose code this commit keeps); a block bench's figures come from `signoff sim` of that bench
(`make blocks`).

| figure | value | run | kind |
|---|---|---|---|
| output range, all codes (range_low, range_high) | 578–2751 MHz at tt; 498–2214 slow; 719–3618 fast (limits ≤ 796, ≥ 1000) | CI run, bench `dco`, wire 0.25 C_min | schematic |
| range with wire 1.2 C_min (R2) | 466–1559 MHz tt; 403–1276 slow; 579–2021 fast | CI run, bench `dco` | schematic |
| band overlap (band_overlap) | 56.4% tt, 53.6% slow, 58.3% fast (limit ≥ 25) | CI run, bench `dco` | schematic |
| fine LSB | 0.462 MHz tt, 0.472 slow, 0.523 fast | CI run, bench `dco` | schematic |
| duty cycle (duty) | 50.1–51.6% over 10 mismatch samples at each of tt, slow, fast, sf, fs (limit 45–55) | CI run, bench `duty` | schematic |
| lock at tt (lock_tt) | **not met**: the phase slipped cycles through the whole 1.8 µs run (about −5000 ppm); the cause is not found yet (note loop-tt-no-lock) | CI run, bench `loop`, settling run at tt: behavioural DCO and divider fitted at tt, refbuf, TDC and retime as transistors, logic co-simulated; N = 19.875 from presets 2 MHz low, REF placed 0.4 UI from the estimated lock phase; lock window ±1/16 UI | schematic |
| frequency over the 1 µs hold (lock_freq) | not measured: no lock, so no hold | the same run | schematic |
| divider counts (lock_count) | not printed by the bench, which prints the ten-cycle figures only with the settling run's lock phase; read from the same runs' waveforms with the bench's own code: 0 count errors in T1 (moduli 15–17, 14 divider cycles) and T2 (modulus 20, 14 divider cycles) | CI run, bench `loop`, runs T1 (N = 15.875) and T2 (N = 20) at tt, every block as transistors | schematic |
| correction sign (lock_sign) | not printed (as above); read against the estimated lock phase: 5 cycles marked, all near the detector's wrap or after a start about 6 MHz off (note loop-t-runs-start) | the same runs | schematic |
| analog power at 1000 MHz (power) | not printed (as above); read from T2's supply current: 11.4 mW (limit 25) | CI run, bench `loop`, run T2 at tt: the seven blocks' supply over the ten closed cycles | schematic |
| DCO and bias power | 5.67 mW at tt near 1000 MHz (plan ≤ 8) | CI run, bench `dco` | schematic |
| one reference cycle of the whole transistor deck (R11) | 164 s at tt, 217 s at fast (sparse solver, trtol 1, shared machine); 67 s at tt with KLU and trtol 7 | runs `timing` of benches/loop.py (`make timing`) | — |
| settling run at slow and fast (lock_all) | slow: not settled in time for a 1 µs hold (0.07 UI off its final phase at 0.97 µs); fast: not locked (0.85 UI off its final phase at 1.79 µs) | CI run, bench `loop` | schematic |
| logic bench (logic_bench) | 0 failures (R1, R3, R5, lock, decoder cases) | CI run, bench `logic` (Icarus) | RTL |
| reset test (logic_reset) | 0 unknown outputs | CI run, bench `reset` (Icarus) | RTL |
| CI time | 94 minutes on 8 cores, with one other simulation running beside it (aim 30 minutes; over 60 is a defect: the settling runs, the fast one about 95 minutes; note loop-settling-cost) | .ci/run on a clean clone | — |

Rows of the model (bandwidth, peaking, lock time, jitter, spread, spur),
the model's agreement with the transistors and the logic's flow are not built
yet; signoff/pending lists them and every other open item. The tt settling
run's transient is docs/plots/lock_tt.png, drawn by benches/plot_lock.py from
that CI run's waveforms; it shows the missing lock.

## Commands

    make          # builds the measurement tool and the logic
    make test     # known-answer tests, logic bench, reset test, then signoff run signoff/olispan.toml
    make lock     # the tt settling run and docs/plots/lock_tt.png
    make behav    # the first loop: every analog block behavioural, tt

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`); `make test` ends with `signoff run signoff/olispan.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. What is
not met yet stands in signoff/pending, which CI prints.
