# dco bench: cost

Seen: bench dco takes ~15 minutes a corner (206 runs of 53 periods each, then a
2.4 us drift run), against the plan's 3. Each run must read its frequency at
rises 40-50: started from the DC point, the bias and vv move the frequency by
~0.5% in the first 30 periods (reading at rises 20-30 is 0.2-0.5% off).
Not fixed yet. Levers: step the codes inside one transient per header code
(band and fine changes settle in ~10 ns, so 48 codes x ~25 ns against 48 x
~55 ns now), and run the fine-128 points only where the figures need them (band
0 and 15 of each header, and the bands of h(796)..h(1000)).
