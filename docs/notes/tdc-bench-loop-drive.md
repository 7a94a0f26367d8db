# TDC bench: driven and loaded as in the loop (design review G17)

**Seen.** The tdc bench drove ref and `in` from pulse sources through 50 ohm
and loaded each q with 5 fF (Olispan design review, "Review of the lock and
logic landings", G17).

**Change.** ref now comes from a refbuf cell (its ref_in through 50 ohm);
`in` from a copy of the DCO's output stage 2 (n 20 / p 38 um, driven through
50 ohm from a full-swing source); the DCO node carries the divider, retime's
clock, outbuf (into 200 fF) and 15 fF of wire, ref carries retime's d and
10 fF; each q drives a kit buffer and 2 fF. Ammeters at the TDC's pins keep
cin_ff and cref_ff. Run A ends at 7.4 ns (ref reaches the pin ~0.45 ns after
its source now). Figures and names unchanged.

**Measured (schematic, nominal).** tt, build/signoff/h-tdc-b-tt against the
old deck rerun the same day (h-tdc-base-tt): tap 25.521 / 25.521 ps, span
2.2459 ns both, ck delay 0.200 / 0.207 ns, stop 0.566 / 0.574 ns, fill
margin 1.81 / 1.54 ns, t_valid 0.89 / 1.06 ns, cin 3.36 / 3.37 fF, cref
9.12 / 9.30 fF, power 2.064 / 2.084 mW, decode rms 0.538 / 0.508 tap.
slow, build/signoff/h-tdc-b-slow: tap 33.26 ps, span 2.927 ns, stop 0.748
ns, ck delay 0.251 ns, fill 4.33 ns (margin 0.72), t_valid 1.28 ns,
hold_errors 1, power 2.086 mW (README: 33.2 ps, 2.92 ns, 0.76 ns).
fast, sample 1 only (mismatch, build/signoff/h-tdc-mc-fast, post rerun by
hand after the fix below): tap 19.83 ps, span 1.745 ns, stop 0.430 ns.
fast nominal and the crossings were not run (time).

**Failures met.** (1) With mismatch the refbuf's output may rise once as it
settles from the operating point: run B's first ref edge was at 0.03 ns
(fast, seed 1). The post script now takes ref edges after 1 ns. (2) With
mismatch, seed 2 at tt and seeds 1 and 2 at slow, the chain's operating
point left a pulse that crosses the chain in the first 2 ns of run A, so its
taps' first crossings after en are not the `in` edge (tap_ps 1.9 and -9.4
ps, rise 14.6 against fall 30.0 ps).

**Run A's start (fix of failure 2).** Run A's `in` now starts at 4.2 ns,
ref at 8.2 ns and the run ends at 10.4 ns (each 3 ns later); the post script
takes crossings after 4.05 ns and fails if any tap's inputs cross between
then and the `in` edge (the chain had not drained). In tt sample 2 (run
build/signoff/h-tdc2-mc-tt, schematic) the operating point's pulse crossed
79 taps' inputs, the last at 1.95 ns, and run A now measures the `in` edge:
tap 25.490 / 25.549 ps (samples 1 / 2), span 2.243 / 2.248 ns, INL peak
0.176 / 0.136 tap, INL fundamental 0.035 / 0.040 tap, stop 0.571 / 0.563
ns, t_valid 1.25 / 1.00 ns (0.42 / 0.43 ns away from an edge), hold errors
1 / 0, decode rms 0.549 / 0.539 tap, 2.06 / 2.04 mW. Slow samples: see
below.
