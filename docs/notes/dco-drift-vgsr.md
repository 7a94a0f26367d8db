# dco: drift after a code change with the Vgs/R bias

**Seen.** The dco bench's drift run (the band flipped from 15 − b to b and
fine from 127 to 128 at the 1000 MHz codes, 150 ns into the run; frequency
100 ns and 2 µs after the change) gives +0.19 MHz (+0.64 LSB) at tt, +0.14
(+0.43) at slow and −0.62 (−2.15) at fast (`signoff sim
signoff/olispan.toml dco --corner tt,slow,fast`, build/signoff/dev-dco3,
schematic). The plan asks ±0.1 LSB (design review F4). The landed
constant-gm bias gave −0.037, −0.006 and −0.028 LSB in the same run. With
this issue's bias and the earlier output stage, tt gave +0.92 LSB
(build/signoff/dev-dco-tt), so the new output stage is not the cause.

**Cause.** Not shown yet. The first suspect is the Vgs/R bias: vbp
carries 2 pF to vdd; a band change moves the ring's current and vv, which
couple back to vbp through the header legs, and the bias would then settle
over microseconds. Not its core loop's pole: with Cx ten times larger (note
dco-bias-limit-cycle) the same run gives +0.57, +0.36 and −2.11 LSB
(build/signoff/b37-dco). Not yet checked: vbp and ya over the drift run,
and the drift with the bias replaced by an ideal vbp.

**Fix.** None yet; the row stands in signoff/pending (dco-drift-f4) with
these figures.
