# The transistor DCO's wander is ngspice's device bypass

**Failure.** At constant codes the transistor DCO's frequency wandered by
±1 to 2 MHz over hundreds of nanoseconds (note dco-drift). It failed the T
runs' open-loop check (0.5 MHz), marked sign errors ("the DCO's period moves
against the code") and made the dco bench's drift figure 10 to 30 times the
plan's 0.1 LSB. Two earlier attempts (pull-ups on the varactor switches, five
times the vbp capacitor) did not move it.

**Runs.** Diagnostic decks (not kept: DCO, bias and outbuf of the corner's
netlists, tt, codes header 0, band 8, fine 128, from the operating point,
1.5 µs; frequency from out's rising edges in 20 ns windows from 300 ns;
folder build/scratch/wander, one folder a variant, script ana.py there):

| variant | std of f, MHz | range, MHz | mean, MHz | CPU, s |
|---|---|---|---|---|
| trap, reltol 1e-3, 10 ps ceiling | 0.48 | 1.89 | 791.2 | 76 |
| same, 20 ps ceiling | 0.42 | 2.51 | 784.9 | 46 |
| same, 5 ps / 2.5 ps ceiling | 0.49 / 0.61 | 2.36 / 3.03 | 787.0 / 783.0 | 140 / 268 |
| trtol 1 instead of 7 | 1.22 | 4.84 | 786.4 | 88 |
| gear, reltol 1e-3, 10 / 5 / 20 ps | 0.11 / 0.80 / 0.73 | 0.50 / 3.14 / 2.30 | 791.6 / 787.9 / 784.8 | 76 / 125 / 49 |
| reltol 3e-4, 20 ps | 0.84 | 4.54 | 776.5 | 55 |
| bias current ×4, ×10, ×30 (20 ps) | 0.33, 0.39, 0.50 | 1.5, 2.3, 2.4 | 789.0, 785.0, 782.7 | 38-40 |
| vbp from an ideal source | 0.10 | 0.38 | 771.0 | 64 |
| trap, reltol 1e-4, 10 ps | 0.05 | 0.24 | 782.5 | 100 |
| trap, reltol 1e-4, 20 ps | 0.21 | 0.89 | 786.0 | 86 |
| gear, reltol 1e-4, 10 / 20 ps | 0.05 / 0.04 | 0.25 / 0.14 | 786.7 / 784.0 | 113 / 117 |
| **trap, reltol 1e-3, 20 ps, bypass=0** | **0.000** | **0.00** | 785.9 | 58 |

(A first bypass=0 variant read exactly as the bypassed one: its option
line named bypass twice, `bypass=1 ... bypass=0`, and the run was the
bypassed one. With bypass=0 alone: the bold row, folder nbb20.)

**Cause.** ngspice's device bypass (on by default; the decks also set
bypass=1): a device whose terminal voltages moved less than the tolerance
since its last evaluation is not evaluated again, and its old currents and
charges are used. vbp reaches the ring only through gates and off switches,
which carry no DC current, so it settles wherever the bypassed devices'
stale charges leave it: its level depends on the codes (594.8 mV at band
15, 596.4 mV at band 0, tt, with bypass; 596.09 mV at both without, per the
dco bench's drift runs of this issue, note dco-drift) and it wanders by a
fraction of a millivolt, about a megahertz of frequency. The bypass
tolerance scales with reltol, which is why reltol 1e-4 cut the wander, and
why the step and the method did not. Without bypass the ring is periodic to
3 fs at reltol 1e-3 and a 20 ps ceiling, for 26% more CPU in this deck.

**Fix.** The loop bench's transistor-DCO decks (the fit deck and the T
deck, benches/loop_dco.sp and benches/loop_t.sp) and the dco bench's drift
run set bypass=0; with it the dco bench's drift after a code change is
−0.04 to −0.01 LSB at tt, slow and fast (note dco-drift). The dco bench's
sweep and the S deck (whose DCO is d_osc) keep bypass: the sweep's figures
need about 1 MHz, and the absolute frequency carries the bypass's shift by
code (−0.2% to +0.9%, note dco-drift), which the range rows' margins cover.
