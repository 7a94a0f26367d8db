# TDC: tap delay over 35 ps at slow with the first chain size

Cause: the first cut (chain inverter lvt-n 1.26 / p 2.52 um, each node loaded
by the next inverter, two minimum StrongARM inputs and 1 fF of wire) gave
tau = 36.2 ps at slow (ss, 1.71 V, 125 C), over the 35 ps limit; the fixed
part of the load (flop inputs, wire, junctions) is a large share at that size.
Fix: chain inverter lvt-n 1.68 / p 3.36 um: 33.9 ps at slow, 20.2 ps at fast
(smoke bench, 96 taps). 2.1 / 4.2 um reached only 32.5 ps at slow for 4.8 mW
of chain power at tt (limit 5 mW with the clock tree), so 1.68 / 3.36 stays;
N = 92 then spans >= 1.72 ns at fast with ~8% margin.
