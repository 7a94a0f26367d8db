# retime: first cut drew 0.33 mW at tt against 0.3 mW

Cause: the clock network. At 1 GHz nearly all of retime's power is the ck
and ckb lines (8 clocked gates a stage, 3 stages) and the two local clock
inverters' own gates, junctions and crowbar current; the first cut had
0.84/1.68 um clocked devices and 1.5/3 + 2/4 um clock inverters.

Fix: clocked devices 0.65/1.3 um, clock inverters 1.2/2.4 and 1.6/3.2 um.
Power 0.19 mW at tt (0.18 slow, 0.21 fast); tau moved from 29.4 to 29.1 ps
at tt and 34.2 to 34.0 ps at slow (bench retime, schematic).
