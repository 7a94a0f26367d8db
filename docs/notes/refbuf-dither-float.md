# refbuf: dither caps behind a bottom switch gave history-dependent delay

Cause: the first cut hung each dither MIM cap from node `a` with its NMOS
switch between the cap's lower plate and vss. Off, that plate floats and is
kicked by `a`'s swing (below vss on falling edges, where the switch's
junction and channel conduct), so its charge, and the delay it adds, depended
on the previous cycles: steps of -8 to +35 ps instead of ~12 ps.

Fix: switch on top, `a` - NMOS switch - cap - vss. Off, the cap sits behind
an off switch and `a` sees only the switch's drain; on, the cap follows `a`'s
rising edge up through vdd/2. Steps are now 11.7-12.4 ps at tt (bench
`refbuf`, schematic).
