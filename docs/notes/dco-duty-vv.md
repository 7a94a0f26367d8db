# DCO duty moved with the header's vv

**Seen.** Olispan design review, "Review of the lock and logic landings",
finding G4: the output buffer's first stage sat on vv (p/n 2.5, tuned for
vv ≈ 1.25 V). At the header that wire 1.2 C_min needs, vv is 1.5–1.65 V and
the clk duty fell to 47% at slow and sf. The duty bench judged only wire
0.25's operating point, so it never saw this. An earlier working tree's two-wire
bench with the old stage gave, for sample 1, slow 51.42% at wire 0.25
(header 1) and 47.70% at wire 1.2 (header 2), sf 50.47% and 48.42%, and
46.3–53.9% over header codes at fixed codes (scratch runs, folders not
kept). The same bench with the old stage at fast, two samples
(/work/scratch/duty/base-fast, schematic): 51.66–53.00% at wire 0.25
(header 0) and 47.88–48.06% at wire 1.2 (header 2).

**Cause.** Stage 1's threshold is a fixed share of vv plus a threshold voltage,
so it is not a fixed share of the ring's swing (0..vv). On a low vv it cuts
low on the swing and out stays high for longer; on a high vv it cuts high. The
ring's own duty at the middle of its swing (n3 against its mean) moves much
less.

**Fix (spice/dco.spice, output buffer; ports unchanged).**
- Stage 1 is an inverter on vdd (n 5/0.15, p 13/0.15), AC-coupled from n3
  through a kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 9 × 9 µm,
  ~165 fF) and held at its own trip point by a kit resistor from its output
  to its input (res_high_po 0.35 × 30 µm, ~29 kΩ). The DC restore sets g1's
  mean to o1's mean, so stage 1 switches near the middle of n3's swing
  whatever vv is. Stage 2 (n 20 / p 38 on vdd) is unchanged.
  res_xhigh_po was rejected: its voltage-coefficient expression goes negative
  at tens of volts, and at ff, 1.89 V, 125 °C an operating point settled with
  g1 at −174 V (an earlier working tree's run).
- Stopped ring. en low puts vbp at vdd (the bias's pull-up) and stops the
  ring. A copy of one header unit (4/0.5, gate on vbp) against a weak
  pull-down (0.42/8, gate on vdd) gives node run: high while the bias runs,
  low with vbp at vdd. An inverter makes stp from it. stp high turns off a
  PMOS (26/0.15) in series with stage 1's p and turns on an NMOS (0.42/0.15)
  from o1 to vss: o1 and g1 go low, no current flows in the resistor or in
  stage 1, and out rests at vdd, as with the old stage. The detect uses vbp,
  not vv: with en low vv rests at 0.18 V (ff, 1.89 V, 125 °C) to 0.71 V
  (ss, 1.71 V, −40 °C), too near its running level (from ~1.1 V) for a
  threshold on vv (a first draft with an inverter on vv left cold_ss at
  mid-rail, 77 µA). vbp moves from ~0.4–0.8 V running to vdd stopped.
- Stage 1's p is 13 rather than the note's 10 to make up the series switch's
  drop: at tt, header 1, band 10, fine 144, wire 0.25 (scratch decks, no
  mismatch) clk duty was 50.32% with no switch, 51.93% with switch 20 and p 10,
  and 50.50% with switch 26 and p 13; at sf and fs, header 2, band 13, wire
  1.2, the final stage stays within 0.25 point of the switchless one (51.50
  against 51.27% sf, 50.41 against 50.29% fs).
- An earlier working tree's clamp held g1 at vdd while vbp sat at vdd; it made
  source stepping fail at ff, 1.89 V, −40 °C. This stage has no path fighting
  the resistor, and its operating points solve: en low at tt, slow, fast, sf,
  fs, ss 1.71 V −40 °C and ff 1.89 V 125 °C (fast by source stepping, the
  others by Newton), and en high in all 307 transient runs below (41 of
  fast's 44 by source stepping, every other by Newton; no source stepping
  failed and no transient operating point was used).

**Stopped state (en low, operating point, no mismatch, scratch deck
/work/scratch/duty/des/rest.sh with the bias, the dco at header 0 and outbuf,
schematic).** out at vdd at every corner. Current from vdd (bias and DCO),
then from outbuf's supply:

| corner | vv | out | I(vdd) | I(vddo) |
|---|---|---|---|---|
| tt | 0.32 V | 1.80 V | 3.5 nA | 1.1 nA |
| ff 1.89 V 125 °C | 0.18 V | 1.89 V | 1.69 µA | 1.51 µA |
| fast (ff 1.89 V −40 °C) | 0.55 V | 1.89 V | 2.5 nA | 0.3 nA |
| slow | 0.22 V | 1.71 V | 67 nA | 17 nA |
| ss 1.71 V −40 °C | 0.71 V | 1.71 V | 2.0 nA | 0.0 nA |
| sf, fs | 0.35, 0.30 V | 1.80 V | 2.7, 15.8 nA | 0.2, 4.5 nA |

All of it is leakage. The old stage gave 3.0 nA at tt and 0.29 µA at ff
125 °C; the new stage's extra 1.4 µA there is the off switch's leakage (26 µm
at 125 °C). The stage without a stop left out at 0.59–0.80 V and drew
0.08–2.0 mA (an earlier working tree's runs; here 0.71 V and 0.72 mA at tt, 0.78 V and
2.0 mA at ff 125 °C). In a transient (scratch deck
stop.sh, tt and ff 1.89 V 125 °C, header 1), en falling at 40 ns set stp
high 6.6–6.9 ns later, out's last edge came at 46.9–47.7 ns and out then
stayed at vdd; vv decays over microseconds, and the current with it. From en
low, en rising restarts the ring (tt and ss −40 °C: run rises and the ring
starts 120–200 ns after en, clk duty 50.6% and 51.1% by 200 ns).

**Bench (benches/duty.sp): cost.** The last CI's duty bench (one wire)
took 133 CPU minutes, two runs at fast sample 2 at the 30-minute limit. With
the old stage, the working tree's two-wire bench took 210 s a run at fast
(/work/scratch/duty/base-fast, two samples, 7.0 CPU minutes): 17–19 short
runs of ~3400 points and two judged runs of ~25 000 points each (350 ns from
en low at 15 ps), nearly every operating point by source stepping, and in one short
run source stepping failed and ngspice's transient operating point (by
default a 10 µs transient, here with a running ring) took over. The
30-minute runs were not reproduced; the transient operating point is the
likely stall, since its cost depends on how long the ring runs in it.
What made the runs long and their readings wrong:
- The short runs started with vv at its ring-stalled level (~vdd). When the
  ring starts, vv drops to its running level, the step couples through the
  header legs onto vbp, and the bias pulls vbp back over ~300 ns. A reading
  at edges 20–30 was up to 3.5% off the settled frequency (tt, header 0,
  vv started at 0.75 vdd: 996 MHz at 10 ns, 962.4 MHz at 400 ns). Started at
  its running level, the same ring read 962.7 MHz from 10 ns.
- Device bypass (bypass=1) moved the frequency between the start of a run
  and 30 ns later by ~1% (judged runs at 1008–1010 MHz after a trim to
  1000.5 MHz); with bypass off they agree within 0.1%.
- The judged run waited 350 ns from en low for the bias.

The new bench: every run starts with en high, n1 low and vv at the level
that the last run read (.ic from a parameter, alterparam and reset); a run
whose vv moved more than 20 mV from its start is read again (at most
twice), so each new header code costs one or two more runs. Frequency is
read on ring node n1 (edges 5–15, at vv/2), which the output stage's DC
restore does not move. The judged run starts the same way and reads duty
over 10 periods from 30 ns. The fine correction run is left out where the
line lands on the end code already read. Bypass off. The bench no longer
starts from en low and no longer prints bias_settle_ns: the start-up from
en is checked above, not in the bench. 20–23 runs a sample.

**Runs** (`signoff sim signoff/olispan.toml duty --corner C --samples 2 -j 2
--out build/signoff/h-duty-C`; schematic; the working tree's dco.spice with
this output stage and the header of 120/78/410 units, then uncommitted;
the kit's mismatch, seeds 1 and 2). signoff refuses --samples 1, so the
crossings ran two samples too. Duty at clk, %, with header, band, fine:

| corner | folder | wire 0.25 | wire 1.2 | duty_pct |
|---|---|---|---|---|
| tt | build/signoff/h-duty-tt | 50.77, 50.59 (h1 b10 f98, h1 b11 f128) | 51.02, 50.91 (h2 b12, b13) | 51.02, 50.91 |
| slow | build/signoff/h-duty-slow | 49.78, 49.57 (h1 b5, b6) | 49.83, 49.55 (h2 b3) | 49.78, 49.55 |
| fast | build/signoff/h-duty-fast | 49.55, 49.39 (h0 b3, b4) | 50.83, 50.63 (h2 b15 f255: 1216, 1232 MHz) | 50.83, 50.63 |
| sf | build/signoff/h-duty-sf | 51.00, 50.82 (h1 b8, b9) | 51.46, 51.34 (h2 b10, b11) | 51.46, 51.34 |
| fs | build/signoff/h-duty-fs | 50.27, 50.26 (h1 b10, b12) | 50.69, 50.44 (h2 b14) | 50.69, 50.44 |
| ss 1.71 V −40 °C (cold_ss) | build/signoff/h-duty-cold_ss | 51.74, 51.43 (h1 b3, b4) | 51.58, 51.26 (no header reaches 1020 MHz: h3 b0 f0, 1035, 1044 MHz) | 51.74, 51.43 |
| ff 1.89 V 125 °C (hot_ff) | build/signoff/h-duty-hot_ff | 49.67, 49.60 (h0 b2, b3) | 50.19, 49.98 (h2 b15 f255: 1070, 1082 MHz) | 49.67, 49.60 |

Every judged run with a trimmed fine code ran at 999.0–1000.3 MHz. The DCO's
own out duty: 49.64–51.18%. outbuf power 1.04–1.51 mW; clk 10–90% edges 51–92 ps.

CPU a run (each run's folder, from run.sp's to run.log's last write, one
ngspice thread, shared machine): tt 38.4, 36.9 s; slow 40.2, 38.1; fast
51.0, 44.8; sf 43.5, 45.1; fs 44.6, 43.8; cold_ss 28.8, 28.8; hot_ff 31.6,
32.4. signoff's own CPU (user) for the two runs of a corner: tt 71.0 s, slow
73.4, fast 90.9, sf 83.8, fs 84.8: 40.4 s a run, so the locked row's 50 runs
(10 samples at tt, slow, fast, sf, fs) come to ~34 CPU minutes on this
machine, under the 40 allowed; no run over 51 s.

**Not run / open.**
- Only two mismatch samples a corner; the locked row's ten were not run.
- At fast and at ff 125 °C with wire 1.2, header 1's band 0 at fine 128
  stays under 1020 MHz and header 2's slowest code runs at 1070–1232 MHz, so
  the judged wire-1.2 point is not 1000 MHz there. That is the DCO's range
  with wire 1.2 (the dco and dco_ends benches' rows), not the duty bench's.
- No transient operating point was seen in these runs, but the bench does
  not bound one: were source stepping to fail, ngspice's transient operating
  point would run with the ring.
- The bench reads internal nodes (xdut.n1, xdut.vv) and alters the wire
  estimate by parameter, as the dco benches do: a drawn DCO needs the bench
  changed.
- The loop, dco, dco_ends and divider benches were not rerun with this
  stage (its load on n3 differs from the old stage's: an earlier working tree's runs saw
  the ring 0.9–3.5% faster at the same codes).
