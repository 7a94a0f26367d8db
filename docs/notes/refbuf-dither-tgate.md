# refbuf: dither steps shrank at slow behind NMOS-only switches (F14)

What was seen: the dither step was 12.2 ps at tt. That is 0.48 of the TDC
tap, not the planned 0.6 (design review, "Review of the first landing", F14).
Each NMOS-only switch let its load follow node `a` only up to about
vdd - Vtn with body effect (about 1.0 V at slow). This is close to the
pre-driver's threshold, so the load fell behind just when the step is set.

Cause: a single switch device passes only part of the swing.

Fix (spice/refbuf.spice):
- Each bit's switch is now a transmission gate. The logic's bit drives the
  n switch. A small local inverter drives the p switch with the bit's
  complement. The load now follows `a` to both rails at every corner.
- The MIM load became the gates of an n/p pair (1.7/0.5 um each), like the
  input of the next stage in the TDC chain. A MIM load (2.1 x 2.1 um) with
  transmission gates gave 0.61 / 0.61 / 0.58 tap at tt / ss 125 C /
  ff -40 C. However, the kit's MIM corner is independent of the FET corner.
  Two further scratch runs (same bench, refbuf only, tap taken from the tdc
  bench, all at 1.8 V) combined FET and cap corners the other way:
  - ss FETs with cap low gave 0.48 tap;
  - ff FETs with cap high gave 0.75 tap.

  A gate load follows the FET corner, as the tap does.
- While off, a keeper (minimum PMOS, gate = the bit) holds the load at vdd.
  The logic changes the code at ckr, a few ns after REF rises, while `a` is
  high. A switch that turns on then finds its load at a's level and shares
  no charge onto `a`.
- Bit 1 is two copies of bit 0 (m=2 mult=2), so its parasitics are exactly
  twice bit 0's. Every m=K carries mult=K.

Test: the refbuf bench now measures the TDC's tap in the same run: a tdc cell
with ref held low, mean stage delay from d10 to d50, both edges. It prints
the step over the tap (mean, least and greatest single step) and ref's dip
while the code changes. As in the loop, the code changes 3 ns after each
rising REF edge.

Bench refbuf, schematic, spice/tdc.spice with N = 88. Runs
`signoff sim signoff/olispan.toml refbuf --corner C --out build/h-ref/C`:

| corner | step ps | tap ps | step/tap (least-greatest) | ref dip mV |
|---|---|---|---|---|
| tt | 16.03 | 25.50 | 0.629 (0.612-0.647) | 0.075 |
| slow | 20.37 | 33.23 | 0.613 (0.605-0.629) | 0.090 |
| fast | 12.40 | 19.78 | 0.627 (0.612-0.637) | 0.057 |

Not covered by the bench: a code change while `a` is low. A scratch run at
tt (refbuf only) switched the codes at the falling edge. It lifted `a` by up
to 0.21 V and moved ref by less than 1 mV.

Later: the plan moved the step to 0.75 tap at every corner, crossings
included. The gate load and switch sizes above no longer hold; see the note
"refbuf: dither step 0.75 tap, transmission gates as the load"
(refbuf-dither-step).
