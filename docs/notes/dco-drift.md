# dco: drift after a code change

Figure: bench dco, drift_lsb = (f 2 us after a code change - f 100 ns after,
each over 40 periods) / fine LSB; the change toggles every band and fine switch
(band b xor 15, fine 127 -> band b, fine 128) at the operating codes.
Plan: |drift| <= 0.1 LSB.
Seen (schematic): tt -0.22 LSB (first tt run, 100 base units), slow +1.12 LSB,
fast +0.12 LSB: not met.
Cause, as far as seen: not the varactors (x is driven both ways and settles in
~10 ns; with vbp from an ideal source the 40-period readings stay within
+-0.09 MHz, i.e. +-0.25 LSB, from 10 ns to 1 us after the change, scratch deck
tt). With the bias in place, vbp wanders by +-0.15 mV over hundreds of ns
(+-0.6 MHz of DCO frequency: the header current moves ~0.7%/mV of vbp), and a
smaller time step (5 ps) made it larger, so part of it is numerical. The header
is a current source whose gate node is high-impedance (beta multiplier, ~2 pF +
the legs' gates); any slow disturbance of vbp shows directly.
Next: a lower-impedance vbp (more bias current or a buffered replica), and a
drift reading averaged over more periods to separate the numerical wander from
real settling. Not done in this issue's time box.

**Rerun at the end of the issue** (bench dco, `signoff sim
signoff/olispan.toml dco --corner C`, runs build/v-dco, build/v-dco-slow,
build/v-dco-fast, schematic): drift_lsb = +1.13 at tt, +3.34 at slow, −1.12
at fast against the plan's ±0.1: not met, listed in signoff/pending
(dco-drift). A lead seen since (note loop-fit-header-start): from the
operating point the ring's virtual supply vv, decoupled by 3.4 pF, takes
~140 ns to reach its running level at header 1; a code change that moves
the ring's current moves vv the same slow way. Not yet tested as the cause.
Attempts recorded: 2. (1) Pull-ups on every varactor switch (F4): the
bodies no longer float; drift remains. (2) Five times the vbp capacitor
(bias XCbp m=6 to 30) in a copy of the loop bench's fit deck held at one
word for 700 ns at tt: the frequency in 20 ns windows still spanned 5.4 MHz
(3.7 MHz with m=6), so vbp's decoupling is not the lever; the copy was not
kept in the design. The same deck with a 10 ps instead of 20 ps step read
~10 MHz higher and wandered as much (3.7 MHz), so the wander is not the step
alone, and the 20 ps step costs the ring about 1% of frequency.

**Third attempt: the simulator's settings** (this issue). The drift run
alone at reltol 1e-4 and a 10 ps ceiling (note dco-bypass-wander), the sweep
unchanged: drift_lsb = −4.78 at tt, −2.74 at slow, +1.52 at fast (bench dco,
build/h-dco-tt, -slow, -fast, schematic): not met. Scratch copies of that run
saving vbp and xdut.vv (build/scratch/h-dco-drift, one folder a variant,
ana.py and lvl.py there; same netlist, corner and codes) showed why:

- With ngspice's device bypass on (the bench's `.option bypass=1`), vbp
  settles to a level that depends on the DCO's codes: at tt 594.8 mV with
  band 15, fine 127 held from the start, 596.4 mV with band 0, fine 128
  (tt_const15, tt_const; KLU alike: tt_c15_klu, tt_c0_klu). After the bench's
  change vbp crawls between the two over ~150 ns and then wanders ±0.1 mV:
  the frequency is 4.5 MHz above its final value 10 ns after the change,
  1.2 MHz at 100 ns, and moves ±0.6 MHz after that (tt_chg).
- With bypass=0 (everything else equal), vbp is 596.09 mV at both codes and
  the frequency holds to 0.01 MHz (tt_c0_nobyp, tt_c15_nobyp). vbp reaches
  the DCO only through MOS gates and off transmission gates, which carry no
  DC current, so a code-dependent vbp is the bypass's error, not the circuit.
- What is real: the change kicks vbp by 0.05 mV, which recovers with
  τ ≈ 30 ns (the bias loop): 0.29 MHz above final at 10 ns, 0.015 MHz at
  100 ns. Drift from 100 ns to 2 µs without bypass: −0.015 MHz (tt),
  −0.016 (slow), −0.014 (fast), i.e. −0.04 LSB each (tt_chg_nobyp,
  slow_chg_nobyp, fast_chg_nobyp; reltol 1e-3 without bypass gives the same
  at tt, tt_chg_nobyp_r3).
- Bypass also moves the absolute frequency, by code: at reltol 1e-4 it reads
  tt band 0 0.2% low and band 15 0.7% high, slow band 1 0.6% high, fast
  band 2 0.9% high (1007.6/1009.7, 660.9/656.3, 1021.3/1014.9, 1011.8/1003.1
  MHz, bypass on/off). ngspice skips a device's evaluation when its voltages
  moved less than reltol-scaled tolerances, which is why reltol 1e-4 shrank
  the wander without removing it.

**Fix.** The drift run uses reltol 1e-4, a 10 ps ceiling and bypass=0
(`option reltol=1e-4 bypass=0` after its reset); the sweep keeps its
settings. Bench dco: drift_lsb = −0.037 at tt, −0.006 at slow, −0.028 at
fast (build/h-dco2-tt, -slow, -fast, schematic): met.
Open: the sweep's figures (bypass on, reltol 1e-3) carry the bypass's
code-dependent offsets of up to ~1%; the loop bench's transistor decks
(bypass on with KLU) carry them too, so a fit at one code and a T run at
another may differ by that much (noted for the loop bench; those decks are not this
note's).
