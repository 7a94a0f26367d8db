# Duty bench: five fast samples gave no value

**Failure.** In the CI run of commit c4b6957, bench duty at fast (ff, 1.89 V,
−40 °C) with the kit's mismatch: samples 5, 6, 7, 8 and 10 stopped with
"duty bench: a measure failed" (tset, r11 and s11 out of interval): after en
rises at 1 ns, vbp never came and stayed within 3% of its final value, and
out gave fewer than 11 rising edges in the window from 350 ns. The other
five fast samples and every sample at tt, slow, sf and fs gave 48.4-51.2%.

**Cause.** Not found yet. The bench's judged run starts the bias and ring
from en low; the failing samples are the fast corner's, where the bias's
start-up device is weakest against its 2 pF capacitor and the ring's
virtual supply takes longest to settle (note loop-fit-header-start).
Either the start-up takes longer than 350 ns or it fails in those samples;
a run saving vbp and out over 2 µs for sample 5 decides which.
Listed in signoff/pending (olispan:spec:duty).
