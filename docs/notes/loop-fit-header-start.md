# Loop bench: header fits read before the DCO settled

**Failure.** In the loop bench's tt run (build/dev-loop4, `signoff sim
signoff/olispan.toml loop --corner tt`), the header fit read band 0 at mid
fine as 1000.5, 1152.6, 1668.6 and 1866.8 MHz for header codes 0-3, while
the dco bench gives steps of 1.32, 1.26 and 1.12 (header 1 near 1324 MHz).
Header 1's period in that fit deck still fell through the read window
(1139 ps at 5 ns, 854 ps at 50 ns).

**Cause.** Each header fit starts from the operating point, the ring's
non-oscillating DC state, and a kick. The ring's virtual supply vv (3.4 pF
to vss) then has to move from its DC level to its running level: in a copy
of the header-1 deck that also saved vv, vv rose from 1.27 V to about
1.37 V over ~140 ns, and the frequency with it: 983 MHz over 0-20 ns, 1300
at 100-120, 1318 at 120-140 and 1326-1329 from 140 ns on. A stronger bias
start-up device (w 0.42/l 1 to 2/0.5) changed nothing, so vv, not vbp, sets
the time. Run without the sign-off's .spiceinit, the same deck found another
operating point and settled by 5 ns. The fits read from 30 ns.

**Fix.** Header fits read their dwell from 160 ns (FIT_START_HDR in
benches/loop.py); band and fine fits, all at the header the loop uses
(header 0 at tt), keep 30 ns. The T runs still fail if the open-loop DCO is
more than 0.5 MHz from N·f_ref before the loop closes, which catches any
start that has not settled.

**Header 0 too.** With the header fits read from 160 ns (build/dev-loop5,
same command), headers 0-3 read 1003.5, 1330.3, 1692.4 and 1889.2 MHz
(steps 1.33, 1.27, 1.12, as the dco bench); band 0 at mid fine read from
30 ns in the same run gives 1001 MHz, 0.25% low. The fine tables, from which
the runs take their lock words, are therefore read from 160 ns as well: their
five dwells then span 160-260 ns, about when the loop closes (REF edge 11).
The divider bench read the DCO 10 ns after its kick and at fast got
frequencies that fell with the header code (849, 923, 905, 919 MHz at
headers 0-3, wire 1.2); it now reads after 150 ns.

**Later finding.** The slow start is the operating point's: at tt and fast
the fit decks' operating points come from ngspice's true gmin stepping,
which returns points that are no DC solution, and the ring recovers from
them (note loop-op-start). The reads stay after 160 ns.
