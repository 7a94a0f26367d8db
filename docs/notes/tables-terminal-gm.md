# tables: the model's gm is not the terminals' gm

Seen: gm read from the device (@m...[gm]) in the first sweep was up to 10%
above d(ln ID)/dVgs from the same sweep's currents, at pfet_01v8,
L = 0.15, W = 0.42 and 0.55, |Vgs| above 1.5 V at tt. Schematic figures,
scratch decks at tt.
Cause: the kit's subcircuits give each device diffusion resistance
(rsh * nrd, nrs = 0.14/W squares), outside the model's intrinsic gm; a
narrow device in triode, with a large current, loses the most.
Fix: the device tables take gm and gds at the terminals, from 1 mV steps of
the gate and of the drain at each point (benches/tables_dev.sp); the two
agree with d(ln ID)/dVgs from the 60 mV grid to 2.3% (the grid's own
difference error). Also met: in an ngspice control loop, reset forgets
earlier save commands, and wrdata then writes a device parameter as a
constant column (the value at the last point); the sweep no longer uses
either.
