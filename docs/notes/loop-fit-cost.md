# The DCO fits took minutes a point

**Seen.** The rewritten loop bench fitted the DCO in the whole analog top
(codes from kit buffers, REF high): 70 s of netlist expansion a deck and
about 1.2 s a simulated nanosecond, so the header sweep alone (110 ns) ran
about 4 minutes, and a fit for a corner about 20 minutes, before any run.

**Cause.** The TDC (1,800 devices) dominates both the expansion and each time
point even while its chain is stopped, and the whole standard-cell library
included for one buffer cell added to the reading time; the first fit deck
also capped the step at 5 ps.

**Fix.** The fit deck (benches/loop_dco.sp) carries the DCO, its bias and
its next stages as transistors (output buffer into 200 fF, divider, retime,
refbuf) and the TDC's in pin and wire as estimates; the kit buffer is copied
alone from the kit's SPICE; the step is capped at 20 ps (50 a 1 GHz cycle).
A deck now expands in under a second and a corner's fits take about 2–4
minutes. Runs T1 and T2 check the loaded DCO in the whole analog top before
their loop closes (within 0.5 MHz of N·f_ref, else the run fails).
