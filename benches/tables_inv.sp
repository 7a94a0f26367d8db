Olispan sizing tables: inverter delay
* Schematic figures, one corner a run. benches/tables.py puts the corner's
* model header (the one signoff writes: models, .temp, .param vdd) after
* this title line and runs the deck in build/tables/<corner>/.
*
* The inverter tinvK: n K um / p 2K um at the minimum length, one finger
* each, written in plain numbers as the project writes its devices (at the
* kit's bin edges a computed width may land in the bin below). Each cell
* tcellK is a chain:
*   a (PULSE, 50 ps edges) -> x0 (tinvK, edge shaper) -> b
*   b -> x1 (tinvK, driver) -> c, loaded by the inverter under test and
*        three more tinvK: a fanout-of-4 edge into the inverter under test
*   c -> vm (0 V, its gate charge) -> xu (tinvK, under test) -> o -> cl
* a cell's load cl an ideal capacitor, the table's axis (cl = 0: the
* inverter's own drain junctions alone). Cells: K = 1 2 4 8 16 32 64,
* cl = K times 0 2 5 10 20 50 100 200 fF.
* The input rises at 0.5 ns (o falls) and falls at 6.5 ns (o rises).
* Time step 10 ps at most, reltol 1e-4 (checked against a 1 ps step).
* Measures of cell N (read from the log by benches/tables.py, which
* refuses the corner if any is missing):
*   tpf_N, tpr_N  delay c at vdd/2 to o at vdd/2, o falling and rising
*   sof_N, sor_N  o's slew, 90-10% falling and 10-90% rising
*   sif_N, sir_N  c's slew, the same way
*   qin_N         xu's gate charge over c's rise (C); over vdd, its input
*                 capacitance
.option method=trap
.option reltol=1e-4

Vdd vdd 0 {vdd}
Va a 0 PULSE(0 {vdd} 0.5n 50p 50p 5.95n 12n)

.subckt tinv1 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up
.ends tinv1
.subckt tcell1 a vdd cl=0
X0 a b vdd 0 tinv1 $ edge shaper
X1 b c vdd 0 tinv1 $ driver of the same kind
Xf1 c f vdd 0 tinv1 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv1
Xf3 c f vdd 0 tinv1
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv1 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell1

.subckt tinv2 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up
.ends tinv2
.subckt tcell2 a vdd cl=0
X0 a b vdd 0 tinv2 $ edge shaper
X1 b c vdd 0 tinv2 $ driver of the same kind
Xf1 c f vdd 0 tinv2 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv2
Xf3 c f vdd 0 tinv2
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv2 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell2

.subckt tinv4 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull-up
.ends tinv4
.subckt tcell4 a vdd cl=0
X0 a b vdd 0 tinv4 $ edge shaper
X1 b c vdd 0 tinv4 $ driver of the same kind
Xf1 c f vdd 0 tinv4 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv4
Xf3 c f vdd 0 tinv4
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv4 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell4

.subckt tinv8 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up
.ends tinv8
.subckt tcell8 a vdd cl=0
X0 a b vdd 0 tinv8 $ edge shaper
X1 b c vdd 0 tinv8 $ driver of the same kind
Xf1 c f vdd 0 tinv8 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv8
Xf3 c f vdd 0 tinv8
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv8 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell8

.subckt tinv16 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pull-up
.ends tinv16
.subckt tcell16 a vdd cl=0
X0 a b vdd 0 tinv16 $ edge shaper
X1 b c vdd 0 tinv16 $ driver of the same kind
Xf1 c f vdd 0 tinv16 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv16
Xf3 c f vdd 0 tinv16
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv16 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell16

.subckt tinv32 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ pull-up
.ends tinv32
.subckt tcell32 a vdd cl=0
X0 a b vdd 0 tinv32 $ edge shaper
X1 b c vdd 0 tinv32 $ driver of the same kind
Xf1 c f vdd 0 tinv32 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv32
Xf3 c f vdd 0 tinv32
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv32 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell32

.subckt tinv64 in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ pull-down
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ pull-up
.ends tinv64
.subckt tcell64 a vdd cl=0
X0 a b vdd 0 tinv64 $ edge shaper
X1 b c vdd 0 tinv64 $ driver of the same kind
Xf1 c f vdd 0 tinv64 $ driver's other fanout, three of the same
Xf2 c f vdd 0 tinv64
Xf3 c f vdd 0 tinv64
Vm c ci 0 $ gate charge of the inverter under test
Xu ci o vdd 0 tinv64 $ inverter under test
Cl o 0 {cl} $ load
.ends tcell64

* cells
X1 a vdd tcell1 cl=0f
X2 a vdd tcell1 cl=2f
X3 a vdd tcell1 cl=5f
X4 a vdd tcell1 cl=10f
X5 a vdd tcell1 cl=20f
X6 a vdd tcell1 cl=50f
X7 a vdd tcell1 cl=100f
X8 a vdd tcell1 cl=200f
X9 a vdd tcell2 cl=0f
X10 a vdd tcell2 cl=4f
X11 a vdd tcell2 cl=10f
X12 a vdd tcell2 cl=20f
X13 a vdd tcell2 cl=40f
X14 a vdd tcell2 cl=100f
X15 a vdd tcell2 cl=200f
X16 a vdd tcell2 cl=400f
X17 a vdd tcell4 cl=0f
X18 a vdd tcell4 cl=8f
X19 a vdd tcell4 cl=20f
X20 a vdd tcell4 cl=40f
X21 a vdd tcell4 cl=80f
X22 a vdd tcell4 cl=200f
X23 a vdd tcell4 cl=400f
X24 a vdd tcell4 cl=800f
X25 a vdd tcell8 cl=0f
X26 a vdd tcell8 cl=16f
X27 a vdd tcell8 cl=40f
X28 a vdd tcell8 cl=80f
X29 a vdd tcell8 cl=160f
X30 a vdd tcell8 cl=400f
X31 a vdd tcell8 cl=800f
X32 a vdd tcell8 cl=1600f
X33 a vdd tcell16 cl=0f
X34 a vdd tcell16 cl=32f
X35 a vdd tcell16 cl=80f
X36 a vdd tcell16 cl=160f
X37 a vdd tcell16 cl=320f
X38 a vdd tcell16 cl=800f
X39 a vdd tcell16 cl=1600f
X40 a vdd tcell16 cl=3200f
X41 a vdd tcell32 cl=0f
X42 a vdd tcell32 cl=64f
X43 a vdd tcell32 cl=160f
X44 a vdd tcell32 cl=320f
X45 a vdd tcell32 cl=640f
X46 a vdd tcell32 cl=1600f
X47 a vdd tcell32 cl=3200f
X48 a vdd tcell32 cl=6400f
X49 a vdd tcell64 cl=0f
X50 a vdd tcell64 cl=128f
X51 a vdd tcell64 cl=320f
X52 a vdd tcell64 cl=640f
X53 a vdd tcell64 cl=1280f
X54 a vdd tcell64 cl=3200f
X55 a vdd tcell64 cl=6400f
X56 a vdd tcell64 cl=12800f

.control
set num_threads=1
tran 10p 12.5n
let vs = v(vdd)[0]
let vh = 0.5*vs
let v10 = 0.1*vs
let v90 = 0.9*vs
echo "tables_inv: vdd = $&vs"
* measures, cell by cell
let n = 1
while n <= 56
  set c = "$&n"
  meas tran tpf_$c trig v(x{$c}.c) val=$&vh rise=1 targ v(x{$c}.o) val=$&vh fall=1
  meas tran tpr_$c trig v(x{$c}.c) val=$&vh fall=1 targ v(x{$c}.o) val=$&vh rise=1
  meas tran sof_$c trig v(x{$c}.o) val=$&v90 fall=1 targ v(x{$c}.o) val=$&v10 fall=1
  meas tran sor_$c trig v(x{$c}.o) val=$&v10 rise=1 targ v(x{$c}.o) val=$&v90 rise=1
  meas tran sif_$c trig v(x{$c}.c) val=$&v90 fall=1 targ v(x{$c}.c) val=$&v10 fall=1
  meas tran sir_$c trig v(x{$c}.c) val=$&v10 rise=1 targ v(x{$c}.c) val=$&v90 rise=1
  meas tran qin_$c integ i(v.x{$c}.vm) from=0.4n to=6.4n
  let n = n + 1
end
echo "tables_inv: done"
.endc
.end
