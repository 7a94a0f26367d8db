# logic: the one-cycle path from the TDC word to fine (design review F3)

Cause: the phase path must turn the TDC word captured at one ckr edge into
the fine register at the next: one reference cycle, whose shortest period
is floor(N)·T_dco ≈ 18.7 ns, with a 5% derate, at sky130_fd_sc_hd
ss_100C_1v60. The landed logic decoded eps with prefix ORs and OR encoders
and multiplied g·eps, then kinv·(α+ρ)·φe in series: `make sta` (tb/sta.sh,
Yosys + ABC + OpenSTA, ideal clocks, no wires) put it at 57.6 ns at slow
(setup slack −39.26 ns) on the landed RTL; the review's own mapping gave
40 ns.

Attempts, each a `make sta` run on the RTL of that moment (worst ckr setup
slack at ss_100C_1v60; all scratch copies under /tmp, not kept):

1. The plan's restructure (Olispan architecture, "PI"): the prediction c a
   register computed a cycle ahead; the wrap m and the sign of φe from
   compares of g·eps with registered thresholds; kinv·(α+ρ)·φe written as
   Bp·eps − Ap·(c + m) with Bp, Ap·c registers; the integral kept in the
   output's units; the three m computed at once and selected at the end;
   eps from a binary priority tree; per and the saturation flags
   registered. With the whole logic of this issue in (sequencer, LMS,
   triangle): −37.7 ns. The products, written as a·b, map to arrays of
   adders (a full adder a partial product deep), and Yosys's default ABC
   script for a delay target leaves 100-load nets on minimum gates.
2. Mapping and structure: ABC's delay mapping followed by buffer trees (8
   loads) and sizing (−22.8 ns); the sums and products as carry-save trees
   and one adder (rtl/csa_tree.sv, rtl/mac_csa.sv); R kept two cycles ahead
   so that c is a register; the sequencer's reading arithmetic pipelined,
   its multiplies as trees; the triangle's step from N_c by shift and add;
   Yosys without its generic ABC pass (−7.5 ns, then −2.4 ns).
3. ABC's AIG rewriting (dc2, dch, fraiging) turns the carry-save trees and
   prefix adders back into ripple chains (a 25-bit subtract at slow: 9.1 ns
   rewritten, 5.9 ns as built, 3.3 ns as a Kogge-Stone adder): `make sta`
   maps the structure as Yosys built it (−1.77 ns); the sums that end the
   path as Kogge-Stone adders (rtl/add_ks.sv; −1.03 ns); the integral's
   value subtracted in P's precomputed product, so the word's tree carries
   only the pending step (−0.55 ns); one tree a candidate m of eps's seven
   partial products and one register row, the wrap's compares and φe at
   Q0.12; the integral's step kept as its three candidates with one-hot
   selects in two registers each (a register's output is a net no synthesis
   step buffers); the integral's rows in P's product tree.

Result (`make sta`, also printed by the logic bench): on 9ec6031 setup
slack +0.360 ns at ss_100C_1v60 and +6.043 ns at ff_n40C_1v95, the
word-to-fine path at 17.57 ns at slow (slack +0.95 ns). On 912a325, whose
only logic change is the seed divider's bound (note gain-seed-latency), the
mapping moved: setup slack **−0.197 ns** at slow (+6.043 at fast), on the path
from the captured word to the integral step's one-hot select (u_pi.sel_cn,
through the wrap's compare, phi_e's sign and the hold flag; 18.73 ns), the
word-to-fine path at 18.23 ns (slack +0.295 ns); hold +0.072 and +0.018 ns
on both. ABC's mapping of this logic moves by about half a nanosecond with
changes elsewhere in the netlist. The CI run of 912a325 prints these
figures; flow_setup stays pending with them, after the three attempts
above, until the flow (placement, sizing, the reset trees) judges the logic. The README records them. These are a synthesis estimate: no wires,
ideal clocks; the flow (flow_setup, flow_hold) judges the placed and routed
netlist.

Open: the −0.197 ns above; recovery slack −90.3 ns at slow (−29.6 at fast): each reset
synchroniser drives several hundred reset pins through one flop, unbuffered
in this mapping (no step before placement buffers a register's output); the
flow's repair_design builds those trees. The logic's latency stays one
reference cycle: the first closing cycle and every phase-path value up to
it are those of the landed logic (the loop bench's J_CLOSE, REF edge 11,
holds; checked in Icarus against the landed RTL on case r1a: the loop closes
on the same reference edge with the same g).
