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
.ci/run on a clean clone of commit c4b6957); a block bench's figures come
from `signoff sim signoff/olispan.toml BENCH --corner C` runs of this issue,
named by their folder under build/ (`make blocks` repeats them).

| figure | value | run | kind |
|---|---|---|---|
| lock at tt (lock_tt) | **met**: settle_us 0.310 (limit 1.5); the loop closed 0.285 UI from its final phase once g was measured (REF edge 13), the logic's lock rose at 1.009 µs | CI run, bench `loop`, run S at tt: behavioural DCO and divider fitted at tt, refbuf, TDC and retime as transistors, logic co-simulated, N = 19.875 | schematic |
| lock at every corner (lock_all) | tt 0.310 µs, slow 0.310 µs (lock at 1.030 µs); **fast not measured**: S had reached 1.87 of its 2.03 µs when the bench hit its 60-minute limit (pending) | CI run, bench `loop`, run S | schematic |
| frequency over the 1 µs hold (lock_freq) | 6.1 ppm tt, 1.5 ppm slow (limit 100); fast not measured (the same stop) | the same runs | schematic |
| divider counts (lock_count) | **not measured**: T runs at tt (T2 +0.94 MHz) and slow (T1 −1.40, T2 +2.48 MHz) fail the open-loop check (0.5 MHz); T1 at tt and T1, T2 at fast count 0 errors (19 divider cycles each), fast not printed (bench stopped) | CI run, bench `loop`, runs T1 (N = 15.875) and T2 (N = 20), every block as transistors | schematic |
| correction sign (lock_sign) | **not met**: T1 at tt marks 1 of 10 cycles; T1 and T2 at fast 1 each (DCO period against the code by 0.3–1.2 ps, within the DCO's wander) | the same runs | schematic |
| analog power at 1000 MHz (power) | **not measured**: T2 at tt fails its open-loop check; T1 at tt (794 MHz) drew 6.63 mW over its ten closed cycles (limit 25) | CI run; T1's figure from the loop bench at tt, build/dev-loop8 | schematic |
| loop bench cost | tt: fits 3.3 min, S 45.4 min (1.99 µs, 58 points/ns, 4.5 iterations/point), T1 16.2, T2 15.3 min after 8–9 min probes; slow: S 37.9 min; fast: stopped at 60 min | CI run, bench `loop` (cost_* figures) | — |
| run F, step of N by 1/16 (F12) | peak 0.351 UI against the moduli the logic applied (written at 0.326 µs, applied 80 ns later); from a 50 ps-ceiling deck whose TDC reads 4% slow | `make fstep` at tt, re-measured with the final script (build/signoff/fstep); the plot is docs/plots/fstep_tt.png | schematic |
| output range, all codes (range_low, range_high) | 635–1977 MHz at tt; 648–1734 slow; 696–2205 fast (limits ≤ 796, ≥ 1000) | bench `dco`, wire 0.25 C_min a node; runs v-dco, v-dco-slow, v-dco-fast | schematic |
| range with wire 1.2 C_min a node (F5) | 439–1149 MHz at tt; 448–**992** slow (under 1000: pending dco-range-w12); 476–1264 fast | the same runs | schematic |
| band overlap (band_overlap) | 62.8% tt, 68.2% slow, 66.7% fast (limit ≥ 25) | the same runs | schematic |
| header steps (F5), band 0 at mid fine | 1.32, 1.26, 1.12 at tt; 1.30, 1.16, 1.05 slow; 1.34, 1.27, 1.15 fast | the same runs | schematic |
| band span of each header code (F5) | 1.52–1.56× tt; 1.55–1.57× slow; 1.48–1.53× fast | the same runs | schematic |
| fine LSB; fine gain ratio over the bands used | 0.413 MHz and 1.50 at tt; 0.435 and 1.49 slow; 0.360 and 1.49 fast | the same runs | schematic |
| drift after a code change, 100 ns to 2 µs (F4) | **+1.13 LSB** tt, **+3.34** slow, **−1.12** fast (plan ±0.1; pending dco-drift) | the same runs | schematic |
| DCO and bias power, band 0 near 1000 MHz | 3.55 mW tt, 3.57 slow, 3.91 fast (plan ≤ 8) | the same runs | schematic |
| duty cycle (duty) | 49.1–50.3% over 10 mismatch samples at tt, at the codes the bench judged (header 0–1, band 0–7, fine trimmed to 998–1003 MHz); CI run: 49.1–50.3% tt, 48.6–49.9% slow, 48.4–49.4% sf, 50.1–51.2% fs, 48.8–49.6% at fast in 5 samples; **5 fast samples gave no value** (the DCO did not start or settle within 350 ns after en; pending duty) | run v-duty (tt); CI run for every corner | schematic |
| divider count errors (F6) | 0 count errors at every corner: 172 counts over 351.5–1382.5 MHz and 455.6 MHz at 125 °C (tt); 175 over 359.6–1333.7 MHz (slow); 166 over 383.8–1355.1 MHz and 578.2 MHz at ff, 1.89 V, 125 °C (fast); the DCO read in the same run sets each range | bench `divider`: runs v4-divider-tt, v4-divider-slow, v4-divider-fast | schematic |
| TDC tap, span, stop after REF | 25.5 ps, 2.25 ns, 0.57 ns at tt (nominal); 33.2 ps, 2.92 ns, 0.76 ns slow; 19.8 ps, 1.74 ns, 0.44 ns fast | bench `tdc`: v-tdc (tt), v-tdcmc-slow, v-tdcmc-fast | schematic |
| TDC INL fundamental with mismatch (F8) | 0.036, 0.039 tap tt; **0.033, 0.044** tap slow; **0.031, 0.048** fast (two fixed-seed samples each; plan ≤ 0.03; pending tdc-inl) | bench `tdc --samples 2`: tt run h-tdc/tt-mc of this issue (an earlier working tree, folder not kept), v-tdcmc-slow, v-tdcmc-fast | schematic |
| refbuf dither step over the TDC tap (F14) | 0.629 tap at tt (run v-refbuf); 0.613 slow and 0.627 fast in this issue's refbuf runs of an earlier working tree (folders not kept) (plan 0.5–0.7) | bench `refbuf`: v-refbuf (tt) | schematic |
| logic bench (logic_bench) | 0 failures (R1, R3, R5, lock, decoder, 40-bit d_cosim word) | CI run, bench `logic` (Icarus) | RTL |
| reset test (logic_reset) | 0 unknown outputs | CI run, bench `reset` (Icarus) | RTL |
| CI time | **65 minutes** wall on 8 cores (over the 60-minute ceiling; aim 45), 359 CPU minutes for make test, of which the loop bench 354 (three corners), dco 30, duty 25, logic 0.3; verdict SIGNOFF FAIL: lock_all and lock_freq at fast (the bench's time limit) and duty at fast (5 samples) are not met and were not in pending at that commit; olispan_dco SIGNOFF OPEN | .ci/run on a clean clone | — |

Rows of the model (bandwidth, peaking, lock time, jitter, spread, spur),
the model's agreement with the transistors and the logic's flow are not built
yet; signoff/pending lists them and every other open item. docs/plots/lock_tt.png
is run S's transient at tt from the CI run (benches/plot_lock.py; `make lock`
redraws it); docs/plots/fstep_tt.png is run F's from `make fstep`
(benches/plot_fstep.py), a run made before this commit's last changes to
the fits and re-measured with its script.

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
