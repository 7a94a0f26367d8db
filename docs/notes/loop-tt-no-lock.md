# The first transistor settling run at tt does not lock

**Seen.** CI run of the first landing, bench `loop`, settling run at tt
(behavioural DCO and divider fitted at tt; refbuf, TDC and retime as
transistors; logic co-simulated): the phase walked steadily negative, about
−5000 ppm, the tuning word hovered about its preset with drops to 128, while
the behavioural first loop (`make behav`) locked in 0.36 µs.

**Cause.** Not the circuit: ngspice's Icarus link (d_cosim,
simulation="ivlng") keeps each Verilog port's value in one 32-bit word, so
the 92-bit TDC word reached the logic garbled (tap i on bit i mod 32, x and z
above bit 31; Olispan design review, "Review of the first landing", F1). ε
went x whenever the DCO's edge lay beyond tap 31, fine went x and its bridges
drove mid-rail (the drops to 128), the period was never valid, and g kept its
reset value. The all-behavioural loop never crosses that port.

**Fix.** The word crosses in four 32-bit ports (benches/cosim/loop_top.sv);
the bench top fails the run on any x or z logic input after REF's first edge
(XCHECK); g is measured from the words and the loop closes only then
(rtl/gain_est.sv); the logic's trace (trace.txt, and cycles.txt beside the
DCO's edges) is written each run. A case of the logic bench passes a 40-bit
word through d_cosim (tests/cases/cosim). Rerun (bench `loop`, run S at tt,
`signoff sim`, schematic, first-landing DCO and TDC): the loop closed 0.398 UI
from its final phase and settled in 0.31 µs, 6.5 ppm over the hold.

**With this issue's blocks** (new DCO, 88-tap gated TDC, transmission-gate
refbuf; run S at tt, `signoff sim signoff/olispan.toml loop --corner tt`,
build/dev-loop5, schematic, 50 ps step ceiling): the loop closed at REF
edge 13 (once g was measured), 0.294 UI from its final phase; settle_us
0.290, the logic's lock rose at 0.988 µs and the run ended at 1.988 µs;
freq_err_ppm 11.2 over the hold. docs/plots/lock_tt.png is drawn from the
CI run.
