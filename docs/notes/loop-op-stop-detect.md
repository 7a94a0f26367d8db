# Loop fit deck: the operating point lost in the DCO's stop detect

**Seen.** Loop bench at fast, runs T1 and T2 alone (`LOOP_RUNS=t1,t2 signoff
sim signoff/olispan.toml loop --corner fast`, build/signoff/dev-t-fast,
schematic): T2's preset read (fit deck benches/loop_dco.sp, header 0, band 4,
word 100, with the bias, its mirror node and vv preset by .ic) printed
"True gmin stepping failed", "source stepping failed", "Transient op started"
and ran for 22 CPU minutes without a time point. T1's preset read and every
other fit at fast had solved.

**Cause.** The DCO's output stage now stops with the ring (note dco-duty-vv):
a header-unit PMOS on vbp against a weak, long NMOS gives node run, and an
inverter gives stp. With vbp held by .ic, run is a high-impedance node on a
steep characteristic, and Newton wandered there. A copy of that deck with
only the operating point asked (`tran` to 0.2 ns, /work/scratch/op) failed
the same way; with .ic on run (vdd) and stp (0) added it solved by dynamic
gmin stepping, and so did a copy with .ic on the stage's g1 and o1 instead,
or with the bias's .ic left out. In the solved copies g1 and o1 sat at the
stage's trip point (0.842 V) and run at 1.80 V, stp at 0: the running state.

**Fix.** The loop bench's fit decks and T decks set .ic on the stop detect at
its running state (run at vdd, stp at 0), beside the bias and vv they
already preset: the ring runs from its start in every one of them. The dco,
dco_ends and duty benches solved at every corner they ran with this stage
(build/signoff/dev-dco3, dev-ends-all, the duty runs of note dco-duty-vv)
and are unchanged.
