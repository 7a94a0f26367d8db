Olispan model bench: the TDC's tap switching delays (run A of the tdc bench)
* benches/model_fit.py writes tdc.inc in the run folder: the corner's models
* with the kit's mismatch on (one fixed-seed sample), the cells, the TDC
* instance XDUT (the deck's first kit instance, so its draws are those of the
* tdc and tdc_offset benches' sample of that seed), its q loads, the draw
* list and the vectors to write. Drives and loads as in benches/tdc.sp: the
* chain starts at rest (.ic: in and en low at the
* operating point; without it a mismatch sample's operating point may leave
* a pulse in the chain), en rises at 1 ns
* with ref low; one 1 GHz pulse of `in` (rising at t_in, falling half a
* period later) crosses the whole chain; then ref rises and the flops' clock
* runs along the spine. benches/model_fit.py reads each tap's input
* crossings and clock from tdc_chain.txt.
.include tdc.inc
Vd vda 0 {vdd}
Vl vdl 0 {vdd}
Vain inp in 0 $ ammeter position of the tdc bench: the TDC's in pin
Varef refp ref 0 $ ammeter position of the tdc bench: the TDC's ref pin
* ref: the refbuf, its ref_in through 50 ohm, as in the loop
Vref sref 0 pulse(0 {vdd} {t_ref} 80p 80p 10n 20n)
Rref sref ref_in 50
Xrb ref_in 0 0 ref vdl 0 refbuf
CwRef ref 0 10f $ * estimate: the top's ref wire to the TDC tree root and retime
* in: a copy of the DCO's output stage 2, its input from a source through 50 ohm
Vin sin 0 pwl(0 {vdd} {t_in} {vdd} {t_in+60p} 0 {t_in+500p} 0 {t_in+560p} {vdd})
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=trap bypass=1 klu
save $chainvecs
let te = t_end
let tm = t_max
tran $&tm $&te 0 $&tm
rusage all
wrdata tdc_chain.txt $chainvecs
quit
.endc
.end
