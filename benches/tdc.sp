Olispan TDC bench: tap delay and INL with the clock spine, gating, decoding, t_valid, power
* Bench `tdc` for cell tdc (spice/tdc.spice, N = 88 taps). Post script:
* benches/tdc_post.py reads the three wrdata files this deck writes in the run
* folder and prints the figures (nothing is printed from a failed run). With
* `signoff sim ... tdc --samples K` each run is one fixed-seed mismatch sample
* (MC_MM_SWITCH = 1, seed = the sample's number); without, the nominal chain.
* Runs (one .control, three transients):
*  A  chain and clock: en rises at 1 ns with ref low (chain running), a 1 GHz
*     `in` starts at 4.2 ns, once whatever the operating point left in the
*     chain has drained (a mismatch sample's operating point may send a
*     pulse along it); its first rising and falling edges cross the whole
*     chain, then ref rises at 8.2 ns and the flops' clock runs along the
*     spine. Every chain node d0..d89, every spine node (c0..c88, the
*     drivers' nodes ck0..ck3 among them), g and na are written at <= 4 ps:
*     each tap's switching delay T_i = (crossing of d_i and d_(i+1) after the
*     `in` edge) - (its flop's clock after ref), so the tap delay, INL and
*     DNL include the clock spine's RC and the drivers; the gate's stop delay
*     (ref rising to g falling).
*  B  1 GHz `in`, en high from the start. ref: one cycle as in the loop
*     (50 MHz: rises at 10 ns, high 10 ns, low 10 ns): power over that whole
*     period, the chain alone before 10 ns; then 10 samples every 6.071 ns
*     from 30 ns (ref high 1.2 ns, low 4.9 ns: the restarted chain fills at
*     slow with ~1 ns to spare, printed), sliding ref against `in` by 71 ps a
*     sample (2.1 / 2.8 / 3.6 taps at slow / tt / fast, so quantization does
*     not repeat). q, ref, in, g, na, d88 and the supply current are written
*     at 10 ps (linearized).
*  C  800 MHz `in`, ref every 6.393 ns from 5 ns: 8 samples sliding 143 ps.
* Each sample sees 2-3 rising and 2-3 falling DCO edges in the chain, so the
* sweeps give ~60-80 decoded edge positions (tap delay through the flops).
* Drives, as in the loop: `ref` from a refbuf cell (spice/refbuf.spice,
* dither off) whose ref_in is fed through 50 ohm from a square with 80 ps
* edges (the sum of two pulse sources in series: a loop cycle and a sample
* train; the unused one is at 0 V); `in` from a copy of the DCO's output
* stage 2 (spice/dco.spice: n 20 / p 38 um on vdd, its junctions, 2 fF on
* its input o1), whose input o1 is driven from a pulse source with 60 ps
* edges through 50 ohm (full swing: in the DCO, o1 comes from stage 1 on the
* ring's supply). en through 50 ohm, 100 ps edge.
* Loads, as in the loop: the DCO node carries, besides the TDC, the divider
* (mod = 20, its out into a kit buffer), retime's clock (retime's d is ref,
* its q into a kit buffer and 10 fF), outbuf (into 200 fF) and the top's
* dco wire (15 fF, estimate); ref carries retime's d and the top's ref wire
* (10 fF, estimate). Each q drives a kit buffer (sky130_fd_sc_hd__buf_1, in
* place of the logic's capture flop) and 2 fF of wire (estimate). Ammeters
* (0 V) at the TDC's in and ref pins give cin_ff and cref_ff. The TDC has its
* own supply (the power figures); the other blocks share the bench's.
* The TDC is the deck's first kit instance, so a sample's mismatch draws fall
* on its devices as in bench tdc_offset with the same seed (the kit draws in
* netlist order); tdc_draws.txt lists the input devices' threshold shifts
* for the table script's check.
.param vdd=1.8
.csparam vddc={vdd}
.option method=trap bypass=1 klu
Vd vda 0 {vdd}
Vl vdl 0 {vdd}
* the TDC (first kit instance); ammeters at its in and ref pins
XDUT refp inp en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87
+ vda 0 tdc
Vain inp in 0 $ ammeter: the TDC's in pin
Varef refp ref 0 $ ammeter: the TDC's ref pin
* ref: the refbuf, its ref_in through 50 ohm
Vref1 sref sr1 pulse(0 {vdd} 8.2n 80p 80p 10n 20n)
Vref2 sr1 0 pulse(0 0 1u 80p 80p 1n 2n)
Rref sref ref_in 50
Xrb ref_in 0 0 ref vdl 0 refbuf
CwRef ref 0 10f $ * estimate: the top's ref wire to the TDC tree root and retime
* in: a copy of the DCO's output stage 2, its input from a source through 50 ohm
Vin sin 0 pulse({vdd} 0 4.2n 60p 60p 440p 1n)
Rin sin o1 50
Cwo1 o1 0 2f $ * estimate: as in the DCO
XMO2N in o1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the DCO's out stage 2
XMO2P in o1 vdl vdl sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as the DCO's out stage 2
CwDco in 0 15f $ * estimate: the top's dco wire to TDC, divider, retime, outbuf
* the DCO node's other loads in the loop
Xdiv in vdl 0 vdl 0 vdl dv vdl 0 divider $ mod = 20
Xdl dv 0 0 vdl vdl dvl sky130_fd_sc_hd__buf_2 $ the logic's div input
Cwdv dvl 0 5f $ * estimate
Xret ref in ck vdl 0 retime
Xrl ck 0 0 vdl vdl ckl sky130_fd_sc_hd__buf_2 $ the logic's clock buffer
Cwck ck 0 10f $ * estimate: wire to the logic
Xob in clk_out vdl 0 outbuf
Cpad clk_out 0 200f $ the pad and board, as in the loop bench
Ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
Ren sen en 50
* q: each into a kit buffer (the logic's capture flop) and its wire
* ---- q loads (written by benches/tdc_offset_gen.py)
Xb0 q0 0 0 vdl vdl qb0 sky130_fd_sc_hd__buf_1
Cwq0 q0 0 2f $ * estimate: wire to the logic
Xb1 q1 0 0 vdl vdl qb1 sky130_fd_sc_hd__buf_1
Cwq1 q1 0 2f $ * estimate: wire to the logic
Xb2 q2 0 0 vdl vdl qb2 sky130_fd_sc_hd__buf_1
Cwq2 q2 0 2f $ * estimate: wire to the logic
Xb3 q3 0 0 vdl vdl qb3 sky130_fd_sc_hd__buf_1
Cwq3 q3 0 2f $ * estimate: wire to the logic
Xb4 q4 0 0 vdl vdl qb4 sky130_fd_sc_hd__buf_1
Cwq4 q4 0 2f $ * estimate: wire to the logic
Xb5 q5 0 0 vdl vdl qb5 sky130_fd_sc_hd__buf_1
Cwq5 q5 0 2f $ * estimate: wire to the logic
Xb6 q6 0 0 vdl vdl qb6 sky130_fd_sc_hd__buf_1
Cwq6 q6 0 2f $ * estimate: wire to the logic
Xb7 q7 0 0 vdl vdl qb7 sky130_fd_sc_hd__buf_1
Cwq7 q7 0 2f $ * estimate: wire to the logic
Xb8 q8 0 0 vdl vdl qb8 sky130_fd_sc_hd__buf_1
Cwq8 q8 0 2f $ * estimate: wire to the logic
Xb9 q9 0 0 vdl vdl qb9 sky130_fd_sc_hd__buf_1
Cwq9 q9 0 2f $ * estimate: wire to the logic
Xb10 q10 0 0 vdl vdl qb10 sky130_fd_sc_hd__buf_1
Cwq10 q10 0 2f $ * estimate: wire to the logic
Xb11 q11 0 0 vdl vdl qb11 sky130_fd_sc_hd__buf_1
Cwq11 q11 0 2f $ * estimate: wire to the logic
Xb12 q12 0 0 vdl vdl qb12 sky130_fd_sc_hd__buf_1
Cwq12 q12 0 2f $ * estimate: wire to the logic
Xb13 q13 0 0 vdl vdl qb13 sky130_fd_sc_hd__buf_1
Cwq13 q13 0 2f $ * estimate: wire to the logic
Xb14 q14 0 0 vdl vdl qb14 sky130_fd_sc_hd__buf_1
Cwq14 q14 0 2f $ * estimate: wire to the logic
Xb15 q15 0 0 vdl vdl qb15 sky130_fd_sc_hd__buf_1
Cwq15 q15 0 2f $ * estimate: wire to the logic
Xb16 q16 0 0 vdl vdl qb16 sky130_fd_sc_hd__buf_1
Cwq16 q16 0 2f $ * estimate: wire to the logic
Xb17 q17 0 0 vdl vdl qb17 sky130_fd_sc_hd__buf_1
Cwq17 q17 0 2f $ * estimate: wire to the logic
Xb18 q18 0 0 vdl vdl qb18 sky130_fd_sc_hd__buf_1
Cwq18 q18 0 2f $ * estimate: wire to the logic
Xb19 q19 0 0 vdl vdl qb19 sky130_fd_sc_hd__buf_1
Cwq19 q19 0 2f $ * estimate: wire to the logic
Xb20 q20 0 0 vdl vdl qb20 sky130_fd_sc_hd__buf_1
Cwq20 q20 0 2f $ * estimate: wire to the logic
Xb21 q21 0 0 vdl vdl qb21 sky130_fd_sc_hd__buf_1
Cwq21 q21 0 2f $ * estimate: wire to the logic
Xb22 q22 0 0 vdl vdl qb22 sky130_fd_sc_hd__buf_1
Cwq22 q22 0 2f $ * estimate: wire to the logic
Xb23 q23 0 0 vdl vdl qb23 sky130_fd_sc_hd__buf_1
Cwq23 q23 0 2f $ * estimate: wire to the logic
Xb24 q24 0 0 vdl vdl qb24 sky130_fd_sc_hd__buf_1
Cwq24 q24 0 2f $ * estimate: wire to the logic
Xb25 q25 0 0 vdl vdl qb25 sky130_fd_sc_hd__buf_1
Cwq25 q25 0 2f $ * estimate: wire to the logic
Xb26 q26 0 0 vdl vdl qb26 sky130_fd_sc_hd__buf_1
Cwq26 q26 0 2f $ * estimate: wire to the logic
Xb27 q27 0 0 vdl vdl qb27 sky130_fd_sc_hd__buf_1
Cwq27 q27 0 2f $ * estimate: wire to the logic
Xb28 q28 0 0 vdl vdl qb28 sky130_fd_sc_hd__buf_1
Cwq28 q28 0 2f $ * estimate: wire to the logic
Xb29 q29 0 0 vdl vdl qb29 sky130_fd_sc_hd__buf_1
Cwq29 q29 0 2f $ * estimate: wire to the logic
Xb30 q30 0 0 vdl vdl qb30 sky130_fd_sc_hd__buf_1
Cwq30 q30 0 2f $ * estimate: wire to the logic
Xb31 q31 0 0 vdl vdl qb31 sky130_fd_sc_hd__buf_1
Cwq31 q31 0 2f $ * estimate: wire to the logic
Xb32 q32 0 0 vdl vdl qb32 sky130_fd_sc_hd__buf_1
Cwq32 q32 0 2f $ * estimate: wire to the logic
Xb33 q33 0 0 vdl vdl qb33 sky130_fd_sc_hd__buf_1
Cwq33 q33 0 2f $ * estimate: wire to the logic
Xb34 q34 0 0 vdl vdl qb34 sky130_fd_sc_hd__buf_1
Cwq34 q34 0 2f $ * estimate: wire to the logic
Xb35 q35 0 0 vdl vdl qb35 sky130_fd_sc_hd__buf_1
Cwq35 q35 0 2f $ * estimate: wire to the logic
Xb36 q36 0 0 vdl vdl qb36 sky130_fd_sc_hd__buf_1
Cwq36 q36 0 2f $ * estimate: wire to the logic
Xb37 q37 0 0 vdl vdl qb37 sky130_fd_sc_hd__buf_1
Cwq37 q37 0 2f $ * estimate: wire to the logic
Xb38 q38 0 0 vdl vdl qb38 sky130_fd_sc_hd__buf_1
Cwq38 q38 0 2f $ * estimate: wire to the logic
Xb39 q39 0 0 vdl vdl qb39 sky130_fd_sc_hd__buf_1
Cwq39 q39 0 2f $ * estimate: wire to the logic
Xb40 q40 0 0 vdl vdl qb40 sky130_fd_sc_hd__buf_1
Cwq40 q40 0 2f $ * estimate: wire to the logic
Xb41 q41 0 0 vdl vdl qb41 sky130_fd_sc_hd__buf_1
Cwq41 q41 0 2f $ * estimate: wire to the logic
Xb42 q42 0 0 vdl vdl qb42 sky130_fd_sc_hd__buf_1
Cwq42 q42 0 2f $ * estimate: wire to the logic
Xb43 q43 0 0 vdl vdl qb43 sky130_fd_sc_hd__buf_1
Cwq43 q43 0 2f $ * estimate: wire to the logic
Xb44 q44 0 0 vdl vdl qb44 sky130_fd_sc_hd__buf_1
Cwq44 q44 0 2f $ * estimate: wire to the logic
Xb45 q45 0 0 vdl vdl qb45 sky130_fd_sc_hd__buf_1
Cwq45 q45 0 2f $ * estimate: wire to the logic
Xb46 q46 0 0 vdl vdl qb46 sky130_fd_sc_hd__buf_1
Cwq46 q46 0 2f $ * estimate: wire to the logic
Xb47 q47 0 0 vdl vdl qb47 sky130_fd_sc_hd__buf_1
Cwq47 q47 0 2f $ * estimate: wire to the logic
Xb48 q48 0 0 vdl vdl qb48 sky130_fd_sc_hd__buf_1
Cwq48 q48 0 2f $ * estimate: wire to the logic
Xb49 q49 0 0 vdl vdl qb49 sky130_fd_sc_hd__buf_1
Cwq49 q49 0 2f $ * estimate: wire to the logic
Xb50 q50 0 0 vdl vdl qb50 sky130_fd_sc_hd__buf_1
Cwq50 q50 0 2f $ * estimate: wire to the logic
Xb51 q51 0 0 vdl vdl qb51 sky130_fd_sc_hd__buf_1
Cwq51 q51 0 2f $ * estimate: wire to the logic
Xb52 q52 0 0 vdl vdl qb52 sky130_fd_sc_hd__buf_1
Cwq52 q52 0 2f $ * estimate: wire to the logic
Xb53 q53 0 0 vdl vdl qb53 sky130_fd_sc_hd__buf_1
Cwq53 q53 0 2f $ * estimate: wire to the logic
Xb54 q54 0 0 vdl vdl qb54 sky130_fd_sc_hd__buf_1
Cwq54 q54 0 2f $ * estimate: wire to the logic
Xb55 q55 0 0 vdl vdl qb55 sky130_fd_sc_hd__buf_1
Cwq55 q55 0 2f $ * estimate: wire to the logic
Xb56 q56 0 0 vdl vdl qb56 sky130_fd_sc_hd__buf_1
Cwq56 q56 0 2f $ * estimate: wire to the logic
Xb57 q57 0 0 vdl vdl qb57 sky130_fd_sc_hd__buf_1
Cwq57 q57 0 2f $ * estimate: wire to the logic
Xb58 q58 0 0 vdl vdl qb58 sky130_fd_sc_hd__buf_1
Cwq58 q58 0 2f $ * estimate: wire to the logic
Xb59 q59 0 0 vdl vdl qb59 sky130_fd_sc_hd__buf_1
Cwq59 q59 0 2f $ * estimate: wire to the logic
Xb60 q60 0 0 vdl vdl qb60 sky130_fd_sc_hd__buf_1
Cwq60 q60 0 2f $ * estimate: wire to the logic
Xb61 q61 0 0 vdl vdl qb61 sky130_fd_sc_hd__buf_1
Cwq61 q61 0 2f $ * estimate: wire to the logic
Xb62 q62 0 0 vdl vdl qb62 sky130_fd_sc_hd__buf_1
Cwq62 q62 0 2f $ * estimate: wire to the logic
Xb63 q63 0 0 vdl vdl qb63 sky130_fd_sc_hd__buf_1
Cwq63 q63 0 2f $ * estimate: wire to the logic
Xb64 q64 0 0 vdl vdl qb64 sky130_fd_sc_hd__buf_1
Cwq64 q64 0 2f $ * estimate: wire to the logic
Xb65 q65 0 0 vdl vdl qb65 sky130_fd_sc_hd__buf_1
Cwq65 q65 0 2f $ * estimate: wire to the logic
Xb66 q66 0 0 vdl vdl qb66 sky130_fd_sc_hd__buf_1
Cwq66 q66 0 2f $ * estimate: wire to the logic
Xb67 q67 0 0 vdl vdl qb67 sky130_fd_sc_hd__buf_1
Cwq67 q67 0 2f $ * estimate: wire to the logic
Xb68 q68 0 0 vdl vdl qb68 sky130_fd_sc_hd__buf_1
Cwq68 q68 0 2f $ * estimate: wire to the logic
Xb69 q69 0 0 vdl vdl qb69 sky130_fd_sc_hd__buf_1
Cwq69 q69 0 2f $ * estimate: wire to the logic
Xb70 q70 0 0 vdl vdl qb70 sky130_fd_sc_hd__buf_1
Cwq70 q70 0 2f $ * estimate: wire to the logic
Xb71 q71 0 0 vdl vdl qb71 sky130_fd_sc_hd__buf_1
Cwq71 q71 0 2f $ * estimate: wire to the logic
Xb72 q72 0 0 vdl vdl qb72 sky130_fd_sc_hd__buf_1
Cwq72 q72 0 2f $ * estimate: wire to the logic
Xb73 q73 0 0 vdl vdl qb73 sky130_fd_sc_hd__buf_1
Cwq73 q73 0 2f $ * estimate: wire to the logic
Xb74 q74 0 0 vdl vdl qb74 sky130_fd_sc_hd__buf_1
Cwq74 q74 0 2f $ * estimate: wire to the logic
Xb75 q75 0 0 vdl vdl qb75 sky130_fd_sc_hd__buf_1
Cwq75 q75 0 2f $ * estimate: wire to the logic
Xb76 q76 0 0 vdl vdl qb76 sky130_fd_sc_hd__buf_1
Cwq76 q76 0 2f $ * estimate: wire to the logic
Xb77 q77 0 0 vdl vdl qb77 sky130_fd_sc_hd__buf_1
Cwq77 q77 0 2f $ * estimate: wire to the logic
Xb78 q78 0 0 vdl vdl qb78 sky130_fd_sc_hd__buf_1
Cwq78 q78 0 2f $ * estimate: wire to the logic
Xb79 q79 0 0 vdl vdl qb79 sky130_fd_sc_hd__buf_1
Cwq79 q79 0 2f $ * estimate: wire to the logic
Xb80 q80 0 0 vdl vdl qb80 sky130_fd_sc_hd__buf_1
Cwq80 q80 0 2f $ * estimate: wire to the logic
Xb81 q81 0 0 vdl vdl qb81 sky130_fd_sc_hd__buf_1
Cwq81 q81 0 2f $ * estimate: wire to the logic
Xb82 q82 0 0 vdl vdl qb82 sky130_fd_sc_hd__buf_1
Cwq82 q82 0 2f $ * estimate: wire to the logic
Xb83 q83 0 0 vdl vdl qb83 sky130_fd_sc_hd__buf_1
Cwq83 q83 0 2f $ * estimate: wire to the logic
Xb84 q84 0 0 vdl vdl qb84 sky130_fd_sc_hd__buf_1
Cwq84 q84 0 2f $ * estimate: wire to the logic
Xb85 q85 0 0 vdl vdl qb85 sky130_fd_sc_hd__buf_1
Cwq85 q85 0 2f $ * estimate: wire to the logic
Xb86 q86 0 0 vdl vdl qb86 sky130_fd_sc_hd__buf_1
Cwq86 q86 0 2f $ * estimate: wire to the logic
Xb87 q87 0 0 vdl vdl qb87 sky130_fd_sc_hd__buf_1
Cwq87 q87 0 2f $ * estimate: wire to the logic
* ---- end of the q loads
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* ---- draw check (written by benches/tdc_offset_gen.py)
echo "# delvto (V) of each tap's XMIa XMIb XMYa" > tdc_draws.txt
print @m.xdut.xt0.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt0.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt0.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt1.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt1.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt1.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt2.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt2.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt2.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt3.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt3.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt3.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt4.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt4.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt4.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt5.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt5.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt5.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt6.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt6.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt6.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt7.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt7.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt7.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt8.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt8.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt8.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt9.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt9.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt9.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt10.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt10.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt10.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt11.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt11.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt11.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt12.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt12.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt12.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt13.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt13.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt13.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt14.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt14.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt14.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt15.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt15.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt15.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt16.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt16.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt16.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt17.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt17.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt17.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt18.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt18.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt18.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt19.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt19.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt19.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt20.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt20.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt20.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt21.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt21.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt21.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt22.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt22.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt22.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt23.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt23.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt23.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt24.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt24.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt24.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt25.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt25.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt25.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt26.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt26.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt26.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt27.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt27.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt27.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt28.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt28.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt28.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt29.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt29.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt29.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt30.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt30.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt30.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt31.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt31.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt31.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt32.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt32.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt32.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt33.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt33.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt33.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt34.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt34.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt34.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt35.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt35.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt35.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt36.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt36.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt36.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt37.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt37.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt37.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt38.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt38.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt38.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt39.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt39.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt39.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt40.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt40.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt40.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt41.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt41.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt41.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt42.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt42.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt42.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt43.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt43.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt43.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt44.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt44.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt44.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt45.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt45.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt45.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt46.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt46.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt46.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt47.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt47.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt47.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt48.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt48.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt48.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt49.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt49.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt49.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt50.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt50.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt50.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt51.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt51.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt51.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt52.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt52.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt52.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt53.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt53.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt53.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt54.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt54.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt54.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt55.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt55.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt55.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt56.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt56.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt56.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt57.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt57.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt57.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt58.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt58.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt58.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt59.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt59.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt59.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt60.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt60.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt60.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt61.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt61.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt61.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt62.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt62.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt62.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt63.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt63.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt63.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt64.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt64.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt64.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt65.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt65.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt65.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt66.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt66.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt66.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt67.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt67.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt67.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt68.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt68.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt68.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt69.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt69.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt69.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt70.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt70.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt70.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt71.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt71.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt71.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt72.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt72.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt72.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt73.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt73.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt73.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt74.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt74.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt74.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt75.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt75.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt75.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt76.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt76.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt76.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt77.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt77.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt77.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt78.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt78.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt78.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt79.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt79.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt79.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt80.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt80.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt80.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt81.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt81.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt81.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt82.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt82.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt82.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt83.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt83.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt83.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt84.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt84.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt84.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt85.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt85.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt85.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt86.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt86.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt86.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
print @m.xdut.xt87.xmia.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt87.xmib.msky130_fd_pr__nfet_01v8[delvto] @m.xdut.xt87.xmya.msky130_fd_pr__pfet_01v8[delvto] >> tdc_draws.txt
* ---- end of the draw check
* --- A: chain and clock timing, gate stop
save vain#branch varef#branch v(in) v(ref) v(xdut.g) v(xdut.na) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.ck0) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.c16) v(xdut.c17) v(xdut.c18) v(xdut.c19) v(xdut.c20) v(xdut.c21) v(xdut.c22) v(xdut.c23) v(xdut.c24) v(xdut.c25) v(xdut.c26) v(xdut.c27) v(xdut.c28) v(xdut.c29) v(xdut.c30) v(xdut.c31) v(xdut.c32) v(xdut.ck1) v(xdut.c34) v(xdut.c35) v(xdut.c36) v(xdut.c37) v(xdut.c38) v(xdut.c39) v(xdut.c40) v(xdut.c41) v(xdut.c42) v(xdut.c43) v(xdut.c44) v(xdut.c45) v(xdut.c46) v(xdut.c47) v(xdut.c48) v(xdut.c49) v(xdut.c50) v(xdut.c51) v(xdut.c52) v(xdut.c53) v(xdut.c54) v(xdut.ck2) v(xdut.c56) v(xdut.c57) v(xdut.c58) v(xdut.c59) v(xdut.c60) v(xdut.c61) v(xdut.c62) v(xdut.c63) v(xdut.c64) v(xdut.c65) v(xdut.c66) v(xdut.c67) v(xdut.c68) v(xdut.c69) v(xdut.c70) v(xdut.c71) v(xdut.c72) v(xdut.c73) v(xdut.c74) v(xdut.c75) v(xdut.c76) v(xdut.ck3) v(xdut.c78) v(xdut.c79) v(xdut.c80) v(xdut.c81) v(xdut.c82) v(xdut.c83) v(xdut.c84) v(xdut.c85) v(xdut.c86) v(xdut.c87) v(xdut.c88)
tran 4p 10.4n 0 4p
wrdata tdc_chain.txt vain#branch varef#branch v(in) v(ref) v(xdut.g) v(xdut.na) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.ck0) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.c16) v(xdut.c17) v(xdut.c18) v(xdut.c19) v(xdut.c20) v(xdut.c21) v(xdut.c22) v(xdut.c23) v(xdut.c24) v(xdut.c25) v(xdut.c26) v(xdut.c27) v(xdut.c28) v(xdut.c29) v(xdut.c30) v(xdut.c31) v(xdut.c32) v(xdut.ck1) v(xdut.c34) v(xdut.c35) v(xdut.c36) v(xdut.c37) v(xdut.c38) v(xdut.c39) v(xdut.c40) v(xdut.c41) v(xdut.c42) v(xdut.c43) v(xdut.c44) v(xdut.c45) v(xdut.c46) v(xdut.c47) v(xdut.c48) v(xdut.c49) v(xdut.c50) v(xdut.c51) v(xdut.c52) v(xdut.c53) v(xdut.c54) v(xdut.ck2) v(xdut.c56) v(xdut.c57) v(xdut.c58) v(xdut.c59) v(xdut.c60) v(xdut.c61) v(xdut.c62) v(xdut.c63) v(xdut.c64) v(xdut.c65) v(xdut.c66) v(xdut.c67) v(xdut.c68) v(xdut.c69) v(xdut.c70) v(xdut.c71) v(xdut.c72) v(xdut.c73) v(xdut.c74) v(xdut.c75) v(xdut.c76) v(xdut.ck3) v(xdut.c78) v(xdut.c79) v(xdut.c80) v(xdut.c81) v(xdut.c82) v(xdut.c83) v(xdut.c84) v(xdut.c85) v(xdut.c86) v(xdut.c87) v(xdut.c88)
destroy all
* --- B: 1 GHz, one loop cycle (power) then the sweep
alter @ven[pwl] = [ 0 0 0.01n 0 0.1n $&vddc ]
alter @vin[pulse] = [ $&vddc 0 0.2n 60p 60p 440p 1n ]
alter @vref1[pulse] = [ 0 $&vddc 10n 80p 80p 9.92n 1u ]
alter @vref2[pulse] = [ 0 $&vddc 30n 80p 80p 1.12n 6.071n ]
save varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
tran 10p 92.01n
linearize varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
wrdata tdc_1g.txt varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
destroy all
* --- C: 800 MHz sweep
alter @vin[pulse] = [ $&vddc 0 0.2n 60p 60p 565p 1.25n ]
alter @vref1[pulse] = [ 0 0 1u 80p 80p 1n 2u ]
alter @vref2[pulse] = [ 0 $&vddc 5n 80p 80p 1.12n 6.393n ]
save varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
tran 10p 57.44n
linearize varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
wrdata tdc_800m.txt varef#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
.endc
.end
