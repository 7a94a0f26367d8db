* Olispan loop bench, DCO fit: the transistor DCO (with its bias) loaded as
* in the loop by its next stages as transistors - the output buffer into the
* SoC's 200 fF, the divider counting 20, retime's clock - and by the TDC's in
* pin and the wire (estimates: the TDC itself is left out, 1,800 devices whose
* only load on the DCO's buffered output is one gate; run T checks the loaded
* DCO's frequency in the whole analog top before its loop closes). Codes come
* from kit buffers at piecewise-constant levels; REF is held high through
* refbuf, as while REF is high in the loop. From the operating point; .ic
* kicks the ring. The codes step through the fit points of the generated
* include, one point a dwell; the loop script reads the DCO's frequency over
* the end of each dwell from v(dco). benches/loop.py writes fit.inc (models
* and netlists of the corner, the code levels) and runs this deck in its own
* folder.
.include fit.inc
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vref refsrc 0 {vdd}
rref refsrc ref_in 50
xrefbuf ref_in dith0 dith1 ref vdda 0 refbuf
xbias en vbp vdda 0 bias
xdco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco vdda 0 dco
xdiv dco mod0 mod1 mod2 mod3 mod4 div vdda 0 divider
xretime ref dco ckr vdda 0 retime
xout dco clk_out vdda 0 outbuf
CinTdc dco 0 {c_tdc_in} $ * estimate: the TDC's in pin (its bench)
CwDco dco 0 15f $ * estimate: ~150 um of M2, as in the analog top
CwRef ref 0 10f $ * estimate: ~100 um of M2, as in the analog top
* control pins: kit buffers (transistors) from the levels in fit.inc
xb_en en_l 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xb_hdr0 hdr0_l 0 0 vddl vddl hdr0 sky130_fd_sc_hd__buf_2
xb_hdr1 hdr1_l 0 0 vddl vddl hdr1 sky130_fd_sc_hd__buf_2
xb_band0 band0_l 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xb_band1 band1_l 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xb_band2 band2_l 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xb_band3 band3_l 0 0 vddl vddl band3 sky130_fd_sc_hd__buf_2
xb_fine0 fine0_l 0 0 vddl vddl fine0 sky130_fd_sc_hd__buf_2
xb_fine1 fine1_l 0 0 vddl vddl fine1 sky130_fd_sc_hd__buf_2
xb_fine2 fine2_l 0 0 vddl vddl fine2 sky130_fd_sc_hd__buf_2
xb_fine3 fine3_l 0 0 vddl vddl fine3 sky130_fd_sc_hd__buf_2
xb_fine4 fine4_l 0 0 vddl vddl fine4 sky130_fd_sc_hd__buf_2
xb_fine5 fine5_l 0 0 vddl vddl fine5 sky130_fd_sc_hd__buf_2
xb_fine6 fine6_l 0 0 vddl vddl fine6 sky130_fd_sc_hd__buf_2
xb_fine7 fine7_l 0 0 vddl vddl fine7 sky130_fd_sc_hd__buf_2
xb_dith0 dith0_l 0 0 vddl vddl dith0 sky130_fd_sc_hd__buf_2
xb_dith1 dith1_l 0 0 vddl vddl dith1 sky130_fd_sc_hd__buf_2
xb_mod0 mod0_l 0 0 vddl vddl mod0 sky130_fd_sc_hd__buf_2
xb_mod1 mod1_l 0 0 vddl vddl mod1 sky130_fd_sc_hd__buf_2
xb_mod2 mod2_l 0 0 vddl vddl mod2 sky130_fd_sc_hd__buf_2
xb_mod3 mod3_l 0 0 vddl vddl mod3 sky130_fd_sc_hd__buf_2
xb_mod4 mod4_l 0 0 vddl vddl mod4 sky130_fd_sc_hd__buf_2
* the SoC's clock load on the output buffer
cclk clk_out 0 200f
.ic v(xdco.n1)=0
.control
set num_threads=1
* bypass=0, as the T deck (loop_t.sp): with device bypass the ring wanders
* and its frequency depends on the code history (note dco-bypass-wander)
* vntol 0.1 mV, abstol 0.1 nA, as the T deck: the ring's frequency alike
* within 0.01 MHz, 9% less CPU (note loop-t-bias-settle)
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10
save v(dco) v(vbp) v(xdco.vv) v(xbias.ya)
let te = t_stop
* 50 steps a 1 GHz cycle for frequency (known here, ngspice), as the T deck
tran 10p $&te 0 20p
* the bias and the ring's supply at their running values over the last 12 ns:
* the T deck starts from them (.ic), as the specification's "preset codes and
* voltages" allow, so that its ring runs as this deck's does (note
* loop-t-bias-settle)
let ta = te - 12n
meas tran vbp_avg avg v(vbp) from=$&ta to=$&te
meas tran vv_avg avg v(xdco.vv) from=$&ta to=$&te
meas tran ya_avg avg v(xbias.ya) from=$&ta to=$&te
rusage all
set wr_singlescale
set wr_vecnames
wrdata fit.txt v(dco)
quit
.endc
.end
