* Olispan loop bench, the first loop (make behav): every analog block
* behavioural - the DCO as d_osc on a nominal table, the TDC, retime and
* divider inside the co-simulation's bench top (benches/cosim) - and the logic
* co-simulated. A model of the loop, not transistors. benches/loop.py writes
* run.inc (the bridges, the d_osc table and the logic) and runs this deck in
* its own folder.
.include run.inc
* 50 MHz REF, digital here (the behavioural TDC and retime read it)
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p {10n-100p} 20n)
vpclk pclk 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vrst rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 20n 0 20.1n {vdd})
vz nstep 0 0
aclk [pclk rstn nstep refsrc zero zero] [pclk_d rstn_d nstep_d ref_d ckr_d div_d] a2d
afine [fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a] d2a
bftune ftune 0 v = 255 - (128*v(fine7_a) + 64*v(fine6_a) + 32*v(fine5_a) + 16*v(fine4_a)
+ + 8*v(fine3_a) + 4*v(fine2_a) + 2*v(fine1_a) + v(fine0_a)) / {vdd}
aosc %v ftune dco_d dcob
adco [dco_d] [dco] d2a
.control
set num_threads=1
option method=trap
let te = t_end
tran 10p $&te 0 50p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(refsrc) v(dco) v(ftune)
quit
.endc
.end
