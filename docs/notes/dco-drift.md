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
