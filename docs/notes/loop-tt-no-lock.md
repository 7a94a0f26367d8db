# The first transistor settling run at tt does not lock

**Seen.** CI run, bench `loop`, settling run at tt (behavioural DCO and
divider fitted at tt; refbuf, TDC and retime as transistors; logic
co-simulated; N = 19.875, preset 2 MHz low, REF placed 0.4 UI from the
estimated lock phase): the phase error against the ideal timeline walks
steadily negative, −9 UI by 1.7 µs (about −5000 ppm), and the tuning word
hovers about its preset (156–171) with frequent drops to exactly 128. The
behavioural first loop (`make behav`: the same logic, behavioural TDC and
retime) locks in 0.36 µs. At slow the run came within 0.07 UI of its final
phase but not early enough for a 1 µs hold.

The lock plot (docs/plots/lock_tt.png) shows two more things: the word
stays at its preset for the first 0.15 µs, and its drops stop at 128, which
is the preset less 31, as if the filter's correction were clipped there.

**Cause.** Not found yet. Candidates, to be checked with the logic's own
phase error and TDC word recorded in the run: the transistor TDC's word as
the decoder reads it (92 taps, a bubble or a tap at the edge resolving late),
the adc bridges' reading of the q bits, or the word changing while ckr
captures it (ckr is REF through three retime stages), the decoder's phase
being marked invalid (the word held at its preset), and the width of the
filter's correction.

**Fix.** Open: lock_tt and the rows that hang on the settling run stay
pending until this is found.
