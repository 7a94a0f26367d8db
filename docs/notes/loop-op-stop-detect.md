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

The duty bench met the same trap in the CI run of 699c4b4 (.ci/run on a
clean clone): at fast, mismatch sample 8, source stepping failed, ngspice
fell to its transient operating point, and the run stopped at its 30-minute
limit twice (the duty row gave no value there; the other 48 runs had solved,
as had the 307 runs of note dco-duty-vv). That sample's deck with the same
.ic added ran in 40 s, every operating point by source stepping, clk duty
49.02% (wire 0.25) and 50.60% (wire 1.2) (/work/scratch/d8, schematic).

**Fix.** Every deck that holds the DCO sets .ic on the stop detect at its
running state (run at vdd, stp at 0): the loop bench's fit decks and T decks,
beside the bias and vv they already preset, and the dco, dco_ends, duty and
divider benches, beside their ring kick. The ring runs from its start in
each of them, so the preset is the state the run reads anyway.
