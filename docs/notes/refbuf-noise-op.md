# refbuf: .noise at the Schmitt threshold landed on the wrong branch

Cause: inside its hysteresis band the Schmitt inverter has two stable
states; the operating point that .noise computes at ref_in = upper threshold
converged to the switched (sn low) state despite .nodeset, so the "noise at
the threshold" was that of a saturated stage (gain ~0.003) and the jitter
estimate came out absurd (ns).

Fix: the bench's noise copy (x5) holds sn at vdd with a bench source, i.e.
the loop opened at its pre-switch level, which is where the rising edge
fires: MN2's gate-source voltage v(ref_in) - v(xn) is the deciding variable
and its .noise (10 kHz-10 GHz) over its DC gain is the input-referred noise.
The operating point is then unique. The source is a measurement fixture on a
separate copy, not in any signal path.
