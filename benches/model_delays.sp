Olispan model bench: refbuf's delay at each dither code, retime's, a code pin's
* benches/model_fit.py writes delays.inc (the corner's models and netlists,
* f_clk and the loads' estimates) and reads the figures this deck prints.
* - refbuf at dither codes 0-3: one copy a code, each from the same REF
*   source (50 MHz square, 100 ps edges) through its own 50 ohm, each loaded
*   as in the loop (retime's d pin, the TDC's ref pin estimate, the ref
*   wire); delay from the source's rising mid-edge to ref's, REF edge 2.
* - retime: d from a refbuf (dither 0, loaded as above), clk a DCO-like clock
*   at f_clk (45 ps edges through 100 ohm, as the divider's drive in
*   benches/loop_delays.sp), q into the logic's clock buffer and its wire;
*   REF moves across the clock's phase by a quarter period a cycle, so the
*   script finds the clock edge that moved q at each REF edge (edges.txt).
* - a code pin: a kit buffer (as the fit decks drive the DCO's pins) from a
*   level with a 50 ps edge into the DCO's fine7 pin (the heaviest fine
*   pin); the DCO's ring is stopped (vbp at vdd), so only its pin and the
*   switch node it moves load the buffer: delay from the level's mid-edge to
*   the switch node's mid-swing, rising and falling.
.include delays.inc
vdda vdda 0 {vdd}
vsrc refsrc 0 pulse(0 {vdd} 5n 100p 100p {10n-100p} 20n)
* refbuf at each dither code (static levels)
vhi hi 0 {vdd}
rr0 refsrc ri0 50
xr0 ri0 0 0 r0 vdda 0 refbuf
rr1 refsrc ri1 50
xr1 ri1 hi 0 r1 vdda 0 refbuf
rr2 refsrc ri2 50
xr2 ri2 0 hi r2 vdda 0 refbuf
rr3 refsrc ri3 50
xr3 ri3 hi hi r3 vdda 0 refbuf
xl0 r0 0 k0 vdda 0 retime $ retime's d pin
xl1 r1 0 k1 vdda 0 retime $ retime's d pin
xl2 r2 0 k2 vdda 0 retime $ retime's d pin
xl3 r3 0 k3 vdda 0 retime $ retime's d pin
cw0 r0 0 {10f+c_tdc_ref} $ * estimate: ref wire (10 fF) and the TDC's ref pin
cw1 r1 0 {10f+c_tdc_ref} $ * estimate: as cw0
cw2 r2 0 {10f+c_tdc_ref} $ * estimate: as cw0
cw3 r3 0 {10f+c_tdc_ref} $ * estimate: as cw0
* retime, clocked
rr4 refsrc ri4 50
xr4 ri4 0 0 ref vdda 0 refbuf
cw4 ref 0 {10f+c_tdc_ref} $ * estimate: as cw0
vclk clksrc 0 pulse(0 {vdd} {t_clk} 45p 45p {0.5/f_clk-45p} {1/f_clk})
rclk clksrc clk 100
cwclk clk 0 15f $ * estimate: the top's dco wire
xret ref clk ckr vdda 0 retime
xckb ckr 0 0 vdda vdda ckl sky130_fd_sc_hd__buf_2 $ the logic's clock buffer
cwck ckr 0 10f $ * estimate: wire to the logic
* a code pin: kit buffer into the DCO's fine7 pin, the ring stopped
vcode cl 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
xcb cl 0 0 vdda vdda f7 sky130_fd_sc_hd__buf_2 $ the logic's pin buffer, as in the fit decks
xdco vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 f7 dout vdda 0 dco $ vbp at vdd: the ring stopped
.control
set num_threads=1
option method=trap bypass=1 klu
save v(refsrc) v(r0) v(r1) v(r2) v(r3) v(ref) v(clk) v(ckr) v(cl) v(f7) v(xdco.xf7)
let te = t_end
tran 2p $&te 0 20p
rusage all
let vh = vdd_c / 2
meas tran d0 trig v(refsrc) val=$&vh rise=2 targ v(r0) val=$&vh rise=2
meas tran d1 trig v(refsrc) val=$&vh rise=2 targ v(r1) val=$&vh rise=2
meas tran d2 trig v(refsrc) val=$&vh rise=2 targ v(r2) val=$&vh rise=2
meas tran d3 trig v(refsrc) val=$&vh rise=2 targ v(r3) val=$&vh rise=2
echo dith_delay0_s = $&d0
echo dith_delay1_s = $&d1
echo dith_delay2_s = $&d2
echo dith_delay3_s = $&d3
meas tran cr trig v(cl) val=$&vh rise=1 targ v(xdco.xf7) val=$&vh fall=1
meas tran cf trig v(cl) val=$&vh fall=1 targ v(xdco.xf7) val=$&vh rise=1
meas tran br trig v(cl) val=$&vh rise=1 targ v(f7) val=$&vh rise=1
meas tran bf trig v(cl) val=$&vh fall=1 targ v(f7) val=$&vh fall=1
echo code_rise_s = $&cr
echo code_fall_s = $&cf
echo buf_rise_s = $&br
echo buf_fall_s = $&bf
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(ref) v(clk) v(ckr)
quit
.endc
.end
