# dco: header code 1 left 990-1000 MHz without a header at ss, -40 C

**Seen.** The local CI of 3c73772 failed row x_cover at slow, −40 °C (ss,
1.71 V, res and cap high): −58.8 MHz. `signoff sim signoff/olispan.toml
dco_ends --corner slow --at temp=-40` (build/signoff/dev-ends-slow-m40,
schematic) gave the same. Header code 1 (190 units) reached 1008 MHz at band
0, fine 128, short of the 1020 MHz that the sequencer's rule asks for
1000 MHz, and code 2's lowest code (band 15, fine 255) sat at 1049 MHz. So
targets of 990-1000 MHz fell between code 1's rule and code 2's bands. An
earlier reading of this corner, quoted in note dco-header-w12, said wire
0.25 held every target; that reading was not reproduced, and this one is
from the judged bench.

**Cause.** Code 1 is held between two limits, both by the same rule (the
next code's band 15 at fine 255 must lie under this code's band 0 at fine
128 over 1.02):
- at ss, −40 °C, res high, code 1's band 0 at fine 128 must reach 1020 MHz,
  or 1000 MHz falls to code 2, a step of 530/190 in current (about 1.6x in
  frequency, more than a band span of 1.5x);
- at ff, 1.89 V, −40 °C, res high (corner ff_rhigh), code 1's band 15 at
  fine 255 must stay under code 0's band 0 at fine 128 over 1.02 (846 MHz).
190 units met the second with room and missed the first by 1.2%.

**Attempts** (dco_ends in scratch copies of the tree with only hdr0's units
changed, each at slow and fast at −40 and 125 °C and at tt, cold_ss, hot_ff,
hot_ff_lv, ss_rlow and ff_rhigh at −40 and 125 °C; old output stage;
schematic):
1. hdr0 85 units (code 1 = 205): slow −40 °C cover +103.7 MHz, but
   ff_rhigh −40 °C −9.1 MHz (code 1's band 15 at 857 MHz over code 0's 846).
2. hdr0 95 units: slow −40 °C +90.8, slow 125 °C +55.2, fast +86.8 and
   +128.5; not run at the crossings after attempt 1 showed the upper limit.
3. hdr0 78 units (code 1 = 198), between the two: every point met, least
   +12.5 MHz at ff_rhigh −40 °C and +62.6 at slow 125 °C.

**Fix.** hdr0 is 78 units (spice/dco.spice). With the output stage of this
issue (note dco-duty-vv) the end-code bench at every corner and crossing,
both temperatures (build/signoff/dev-ends-all, schematic): x_cover least
+32.3 MHz (ff_rhigh, −40 °C), slow −40 °C +105.5, slow 125 °C +68.3, fast
+59.6 and +107.1; range 493.9-3172.7 MHz over all of them. Wire 1.2 still
leaves gaps (pending x_cover_w12, note dco-header-w12): two header bits can't
hold both limits above with the smaller band span of wire 1.2.
