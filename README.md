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
.ci/run on a clean clone of commit @CICOMMIT@); a block bench's figures come
from `signoff sim signoff/olispan.toml BENCH --corner C` runs of this issue,
named by their folder under build/ (`make blocks` repeats them).

| figure | value | run | kind |
|---|---|---|---|
@LOOPROWS@
| output range, all codes (range_low, range_high) | 635–1977 MHz at tt; 648–1734 slow; 696–2205 fast (limits ≤ 796, ≥ 1000) | bench `dco`, wire 0.25 C_min a node; runs v-dco, v-dco-slow, v-dco-fast | schematic |
| range with wire 1.2 C_min a node (F5) | 439–1149 MHz at tt; 448–**992** slow (under 1000: pending dco-range-w12); 476–1264 fast | the same runs | schematic |
| band overlap (band_overlap) | 62.8% tt, 68.2% slow, 66.7% fast (limit ≥ 25) | the same runs | schematic |
| header steps (F5), band 0 at mid fine | 1.32, 1.26, 1.12 at tt; 1.30, 1.16, 1.05 slow; 1.34, 1.27, 1.15 fast | the same runs | schematic |
| band span of each header code (F5) | 1.52–1.56× tt; 1.55–1.57× slow; 1.48–1.53× fast | the same runs | schematic |
| fine LSB; fine gain ratio over the bands used | 0.413 MHz and 1.50 at tt; 0.435 and 1.49 slow; 0.360 and 1.49 fast | the same runs | schematic |
| drift after a code change, 100 ns to 2 µs (F4) | **+1.13 LSB** tt, **+3.34** slow, **−1.12** fast (plan ±0.1; pending dco-drift) | the same runs | schematic |
| DCO and bias power, band 0 near 1000 MHz | 3.55 mW tt, 3.57 slow, 3.91 fast (plan ≤ 8) | the same runs | schematic |
| duty cycle (duty) | 49.1–50.3% over 10 mismatch samples at tt, at the codes the bench judged (header 0–1, band 0–7, fine trimmed to 998–1003 MHz); @DUTYCI@ | run v-duty (tt); CI run for every corner | schematic |
| divider count errors (F6) | @DIVIDER@ | bench `divider`: @DIVRUNS@ | schematic |
| TDC tap, span, stop after REF | 25.5 ps, 2.25 ns, 0.57 ns at tt (nominal); 33.2 ps, 2.92 ns, 0.76 ns slow; 19.8 ps, 1.74 ns, 0.44 ns fast | bench `tdc`: v-tdc (tt), v-tdcmc-slow, v-tdcmc-fast | schematic |
| TDC INL fundamental with mismatch (F8) | @TDCTT@; **0.033, 0.044** tap slow; **0.031, 0.048** fast (two fixed-seed samples each; plan ≤ 0.03; pending tdc-inl) | bench `tdc --samples 2`: @TDCTTRUN@, v-tdcmc-slow, v-tdcmc-fast | schematic |
| refbuf dither step over the TDC tap (F14) | @REFBUF@ (plan 0.5–0.7) | bench `refbuf`: @REFBUFRUNS@ | schematic |
| logic bench (logic_bench) | 0 failures (R1, R3, R5, lock, decoder, 40-bit d_cosim word) | CI run, bench `logic` (Icarus) | RTL |
| reset test (logic_reset) | 0 unknown outputs | CI run, bench `reset` (Icarus) | RTL |
| CI time | @CITIME@ | .ci/run on a clean clone | — |

Rows of the model (bandwidth, peaking, lock time, jitter, spread, spur),
the model's agreement with the transistors and the logic's flow are not built
yet; signoff/pending lists them and every other open item. docs/plots/lock_tt.png
is run S's transient at tt (benches/plot_lock.py, `make lock`);
docs/plots/fstep_tt.png is run F's (benches/plot_fstep.py, `make fstep`).

## Commands

    make          # builds the measurement tool and the logic
    make smoke    # seconds: the kit check and the d_cosim smoke deck (a 40-bit word through ngspice's Icarus link)
    make test     # smoke, known-answer tests, logic bench, reset test, then signoff run on each configuration in signoff/ (olispan.toml last)
    make lock     # run S of the loop bench at tt and docs/plots/lock_tt.png
    make fstep    # run F of the loop bench at tt (N steps by 1/16) and docs/plots/fstep_tt.png
    make loop     # the loop bench (fits, S, T1, T2) at tt, slow and fast, as CI runs it
    make blocks   # the block benches (tdc, divider, refbuf, retime) at tt, slow and fast
    make timing   # one reference cycle of the whole transistor deck, tt and fast (R11)
    make behav    # the first loop: every analog block behavioural, tt

.ci/run installs what these need (apt packages included) and runs `make test`
on a clean clone; it prints each bench's CPU minutes, the wall time and
signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`); `make test` ends with `signoff run signoff/olispan.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. What is
not met yet stands in signoff/pending, which CI prints.
