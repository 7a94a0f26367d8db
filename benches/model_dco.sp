Olispan model bench: the DCO's code weights, loaded as in the loop
* The DCO (with its bias) loaded as benches/loop_dco.sp loads it: the output
* buffer into the SoC's 200 fF, the divider counting 20, retime's clock,
* refbuf, the TDC's in pin and the wire (estimates); codes from kit buffers
* at piecewise-constant levels, one fit point a dwell. benches/model_fit.py
* writes dco.inc (the corner's models and netlists, the code levels) and
* reads the frequency over the end of each dwell from v(dco).
* vbp: the weight decks hold it at its operating-point value (which the bias
* alone holds it at) through a switch onto 10 nF, so that neither the ring's
* start nor a code change kicks it and each dwell reads the settled period;
* the header-step deck opens the switch at once and starts from the running
* voltages (.ic), so its settling is the bias's own.
.include dco.inc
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
* control pins: kit buffers (transistors) from the levels in dco.inc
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
* vbp's hold: 10 nF through a switch that opens at t_hold
Shold vbp vbph hold 0 swhold
Chold vbph 0 10n $ holds vbp against the ring's start
Vhold hold 0 pwl(0 1 {t_hold} 1 {t_hold+10p} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(xdco.n1)=0
.control
set num_threads=1
* the loop bench's fit and T decks' settings: no device bypass (the ring
* wanders with it), vntol 0.1 mV, abstol 0.1 nA
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10
save v(dco) v(vbp) v(xdco.vv) v(xbias.ya)
let te = t_stop
* the step ceiling of the loop bench's decks
tran 10p $&te 0 20p
rusage all
set wr_singlescale
set wr_vecnames
wrdata fit.txt v(dco) v(vbp) v(xdco.vv) v(xbias.ya)
quit
.endc
.end
