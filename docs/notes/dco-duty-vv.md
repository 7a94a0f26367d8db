# DCO duty moved with the header's vv

**Seen.** Olispan design review, "Review of the lock and logic landings",
finding G4: the output buffer's first stage sat on vv (p/n 2.5, tuned for
vv ≈ 1.25 V). At the header that wire 1.2 C_min needs, vv is 1.5–1.65 V and
the clk duty fell to 47% at slow and sf. The duty bench judged only wire
0.25's operating point, so it never saw this. With the lead's redesigned
header, bias and ring (120/70/410 header units) and the old stage, the
two-wire duty bench gives, for sample 1 (/work/scratch/duty/runs/oldstage):
slow 51.42% at wire 0.25 (header 1) and 47.70% at wire 1.2 (header 2); sf
50.47% and 48.42%. Over header codes at fixed codes (scratch grid, wire 0.25
and 1.2, bands 0/8), clk duty ran from 46.3% to 53.9%.

**Cause.** Stage 1's threshold is a fixed share of vv plus a threshold voltage,
so it is not a fixed share of the ring's swing (0..vv). On a low vv it cuts
low on the swing and out stays high for longer; on a high vv it cuts high. The
ring's own duty at the middle of its swing (n3 against its mean) moves much
less. It was 46.3–50.0% over every header, bands 0 and 8 and both wires at
tt, slow and sf (scratch grid), and it moves mostly with frequency, not vv.

**Fix (spice/dco.spice, output buffer).** Stage 1 is an inverter on vdd,
AC-coupled from n3 through a kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1,
9 × 9 µm, ~165 fF) and held at its own trip point by a kit resistor from its
output to its input (res_high_po 0.35 × 30 µm, ~29 kΩ). The DC restore sets
g1's mean to o1's mean. So stage 1 switches near the middle of n3's swing
whatever vv is, and the loop pulls o1's duty part of the way to 50%. Stage 2
(n 20 / p 38 on vdd) is unchanged. Two traps met on the way:
- res_xhigh_po's voltage-coefficient expression goes negative at tens of
  volts. At ff, 1.89 V, 125 °C, ngspice's operating point settled with g1 at
  −174 V. res_high_po is linear and has no such point.
- A clamp that held g1 at vdd while vbp sat at vdd (ring stopped) made the
  operating point at ff, 1.89 V, −40 °C fail source stepping. The transient
  fallback then stalled for over 20 CPU minutes. The clamp is left out (see
  Open).

**Bench (benches/duty.sp).** Both wire estimates run on the same sample:
alterparam wire and reset keep the mismatch. Each wire gets the sequencer's
rule: the slowest header whose band 0 at fine 128 reaches 1020 MHz; the band
nearest 1000 MHz at fine 128; fine trimmed to 1000 MHz. duty_pct is the
wire whose duty lies farther from 50. Where no header reaches 1020 MHz, the
bench judges header 3, band 0, fine 0 and prints reach_w* = 0. The fine trim
uses the fine-128 reading it already has plus one end of the fine range. Each
run starts with reset.

**Runs** (schematic; plain ngspice, the lead's dco.spice with this stage, the
kit's mismatch via the signoff model header, seeds as given;
/work/scratch/duty/runs/final5). Duty at clk, %:

| corner | seeds | wire 0.25 | wire 1.2 |
|---|---|---|---|
| tt | 1-3 | 50.00–50.32 | 50.54–50.80 |
| slow (ss 1.71 V 125 °C) | 1-2 | 49.06–49.27 | 49.05–49.39 |
| fast (ff 1.89 V −40 °C) | 1-2 | 49.25–49.41 | 50.42–50.70 |
| sf | 1-2 | 50.19–50.40 | 50.87–51.19 |
| fs | 1-2 | 49.81–50.05 | 50.21–50.44 |
| ss 1.71 V −40 °C | 1-2 | 50.53–51.98 | 50.42–50.79 (no header reaches 1020 MHz: header 3, band 0, fine 0) |
| ff 1.89 V 125 °C | 1-2 | 49.86–49.96 | 50.12–50.33 |

Over every header code, clk duty was 48.1–52.1% (scratch grid, 68 points, no
mismatch; wire 0.25 and 1.2, bands 0/8/15, fine 128, at tt, slow and part of
fast). That grid ran an earlier draft of this stage, with an xhigh_po resistor
of the same value, on the lead's previous header (120/88/292). The old stage
gave 46.3–53.9% at tt, slow and sf. The highest new reading, 52.1%, came far
below 1000 MHz (fast, wire 1.2, header 0, band 15: 519 MHz). In the bench,
the 51.98% at ss −40 °C came at header 2's slowest code (band 15, fine 255,
1064 MHz).

Settling after the ring starts from a preset operating point (en high, ring
kicked): per-cycle clk duty was within 0.5 point of its final value after
10.8 ns (tt) and 17.8 ns (slow, wire 1.2), and within 0.1 point after
~30 ns. At the same codes the ring ran 3.5% faster at tt with wire 0.25
(1033.5 against 998.6 MHz) and 0.9% faster at slow with wire 1.2 (1010.1
against 1001.6 MHz), since n3 carries less than the old stage's input.
Stage 1 drew 317 µW at tt (old stage 240) and 285 µW at slow (old 273).

**Open.**
- With en low the ring stops and stage 1 sits at its trip point, so out
  rests at mid-rail (0.59–0.80 V) and the DCO draws 0.08–2.0 mA from vdd
  (ss −40 °C to ff 125 °C). The old stage left out at vdd with no current.
  A clamp that keeps the operating point solvable at ff is still to be found.
- The bench's short runs read the ring before vbp settles. Even from a DC
  start with en high, vbp falls ~13 mV over ~200 ns once the ring runs
  (tt), and the ring speeds up ~5%. The judged runs are 1000–1066 MHz at
  wire 0.25, not 1000 MHz. At fast and ff 125 °C with wire 1.2, header 1's
  band-0 reading lands just under 1020 MHz, so header 2 is picked, and
  header 2's slowest code runs at 1064–1255 MHz.
