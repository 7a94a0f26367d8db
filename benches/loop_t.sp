* Olispan loop bench, runs T1 and T2: ten reference cycles with every analog
* block as transistors (the analog top, schematic, wire estimates), the logic
* co-simulated in Icarus. From the operating point in the logic's reset state
* (en high, the preset codes) with the bias, its mirror node and the ring's
* supply preset (.ic in run.inc) at the values the fit deck reads at the same
* codes, so the ring runs settled from its start; .ic also kicks the ring.
* The loop closes once the logic has measured the TDC's gain; the run ends
* ten cycles after that.
* REF is placed from the ring's own start: the run pauses at t_pause, before
* REF's first edge, reads its last DCO rising edge, shifts REF (and the
* reset, 10 ns after REF's first edge) by the ring's start against the fit
* deck's (benches/loop_dco.sp, started the same way), whose edges placed REF
* for the start error, and resumes.
* benches/loop.py writes run.inc (models and netlists of the corner, the run's
* parameters, the analog top's instance, the TDC's bridges and the logic) in
* the run's own folder and runs this deck there.
.include run.inc
* vdda feeds the seven analog blocks (the power figure); vddl the kit buffers
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
* 50 MHz REF: a square with 100 ps edges from a 50 ohm source
* (REF's delay and the reset are set at t_pause, see above)
vref refsrc 0 pulse(0 {vdd} 200n 100p 100p {10n-100p} 20n)
rref refsrc ref_in 50
cclk clk_out 0 200f
vpclk pclk 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vrst rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 200n 0 200.1n {vdd})
vz nstep 0 0
aclk [pclk rstn nstep refsrc] [pclk_d rstn_d nstep_d ref_d] a2d
* the logic's outputs to the blocks' pins: bridges, then kit buffers. d_cosim
* gives every output 0 until the logic's first event (0.16 ns), so the
* operating point would have en low, the bias off and the codes at 0; each
* pin's bridge reads the logic's bit ORed with the pin's reset value until
* 0.5 ns (run.inc: aor_<pin>, with hold_d where the logic resets the pin to 1),
* so the operating point has the logic's reset state: en high, the preset
* codes (note loop-t-bias-settle)
vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
ahold [hold] [hold_d] a2d
alg_en [en_q] [en_l] d2a
xb_en en_l 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
alg_hdr0 [hdr0_q] [hdr0_l] d2a
xb_hdr0 hdr0_l 0 0 vddl vddl hdr0 sky130_fd_sc_hd__buf_2
alg_hdr1 [hdr1_q] [hdr1_l] d2a
xb_hdr1 hdr1_l 0 0 vddl vddl hdr1 sky130_fd_sc_hd__buf_2
alg_band0 [band0_q] [band0_l] d2a
xb_band0 band0_l 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
alg_band1 [band1_q] [band1_l] d2a
xb_band1 band1_l 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
alg_band2 [band2_q] [band2_l] d2a
xb_band2 band2_l 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
alg_band3 [band3_q] [band3_l] d2a
xb_band3 band3_l 0 0 vddl vddl band3 sky130_fd_sc_hd__buf_2
alg_fine0 [fine0_q] [fine0_l] d2a
xb_fine0 fine0_l 0 0 vddl vddl fine0 sky130_fd_sc_hd__buf_2
alg_fine1 [fine1_q] [fine1_l] d2a
xb_fine1 fine1_l 0 0 vddl vddl fine1 sky130_fd_sc_hd__buf_2
alg_fine2 [fine2_q] [fine2_l] d2a
xb_fine2 fine2_l 0 0 vddl vddl fine2 sky130_fd_sc_hd__buf_2
alg_fine3 [fine3_q] [fine3_l] d2a
xb_fine3 fine3_l 0 0 vddl vddl fine3 sky130_fd_sc_hd__buf_2
alg_fine4 [fine4_q] [fine4_l] d2a
xb_fine4 fine4_l 0 0 vddl vddl fine4 sky130_fd_sc_hd__buf_2
alg_fine5 [fine5_q] [fine5_l] d2a
xb_fine5 fine5_l 0 0 vddl vddl fine5 sky130_fd_sc_hd__buf_2
alg_fine6 [fine6_q] [fine6_l] d2a
xb_fine6 fine6_l 0 0 vddl vddl fine6 sky130_fd_sc_hd__buf_2
alg_fine7 [fine7_q] [fine7_l] d2a
xb_fine7 fine7_l 0 0 vddl vddl fine7 sky130_fd_sc_hd__buf_2
alg_dith0 [dith0_q] [dith0_l] d2a
xb_dith0 dith0_l 0 0 vddl vddl dith0 sky130_fd_sc_hd__buf_2
alg_dith1 [dith1_q] [dith1_l] d2a
xb_dith1 dith1_l 0 0 vddl vddl dith1 sky130_fd_sc_hd__buf_2
alg_mod0 [mod0_q] [mod0_l] d2a
xb_mod0 mod0_l 0 0 vddl vddl mod0 sky130_fd_sc_hd__buf_2
alg_mod1 [mod1_q] [mod1_l] d2a
xb_mod1 mod1_l 0 0 vddl vddl mod1 sky130_fd_sc_hd__buf_2
alg_mod2 [mod2_q] [mod2_l] d2a
xb_mod2 mod2_l 0 0 vddl vddl mod2 sky130_fd_sc_hd__buf_2
alg_mod3 [mod3_q] [mod3_l] d2a
xb_mod3 mod3_l 0 0 vddl vddl mod3 sky130_fd_sc_hd__buf_2
alg_mod4 [mod4_q] [mod4_l] d2a
xb_mod4 mod4_l 0 0 vddl vddl mod4 sky130_fd_sc_hd__buf_2
* the bench top's closed output (the logic's loop_on): the run ends ten
* cycles after it rises
aclosed [closed_d] [closed] d2a_r0
* the words as the logic drives them (its bridges' outputs, clean rails), bit
* by bit at mid-swing: the block pins carry the DCO's ripple
bft ftune 0 v = 255 - (128*u(v(fine7_l)-{vdd/2}) + 64*u(v(fine6_l)-{vdd/2}) + 32*u(v(fine5_l)-{vdd/2})
+ + 16*u(v(fine4_l)-{vdd/2}) + 8*u(v(fine3_l)-{vdd/2}) + 4*u(v(fine2_l)-{vdd/2})
+ + 2*u(v(fine1_l)-{vdd/2}) + u(v(fine0_l)-{vdd/2}))
bmod modv 0 v = 16*u(v(mod4_l)-{vdd/2}) + 8*u(v(mod3_l)-{vdd/2}) + 4*u(v(mod2_l)-{vdd/2})
+ + 2*u(v(mod1_l)-{vdd/2}) + u(v(mod0_l)-{vdd/2})
.ic v(xtop.xdco.n1)=0
.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1; keep the standard 7
set xtrtol=7
* bypass=0: with ngspice's device bypass the transistor DCO's frequency
* wanders by +-1 to 2 MHz over hundreds of ns at constant codes and its level
* depends on the codes (vbp, reached only through gates, settles where the
* bypassed devices leave it); without it the ring holds within 0.01 MHz
* (note dco-bypass-wander)
* vntol 0.1 mV, abstol 0.1 nA: T1's deck at slow ran 9% faster with its
* ring's frequency alike within 0.01 MHz in every window to 320 ns
* (build/dev/tx/b2 and b4, note loop-t-bias-settle)
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10
* keep only what is measured: a whole-circuit record runs to gigabytes
save v(refsrc) v(xtop.dco) v(div) v(ftune) v(modv) v(closed) vdda#branch
let tm = t_max
let tp = t_pause
stop when time > $&tp
tran 10p 1u 0 $&tm
* the ring's last rising edge before the pause, against the fit deck's
let vh = vdd_c / 2
let elast = -1
meas tran elast when v(xtop.dco)=$&vh rise=last
if elast < 0
  echo "loop_t: the ring gave no rising edge before the pause: the run is void"
  quit 1
end
let sh = (elast - e_fit) * f_fit
let sh = sh - floor(sh)
let td = t_ref_fit + sh / f_fit
let tr = td + 50p + 10n
let tr2 = tr + 100p
let vd = vdd_c
alter @vref[pulse] = [ 0 $&vd $&td 100p 100p 9.9n 20n ]
alter @vrst[pwl] = [ 0 $&vd 0.5n $&vd 0.6n 0 $&tr 0 $&tr2 $&vd ]
echo t_refdly_s = $&td
echo ring_shift_ui = $&sh
let t0 = td + 50p
if j_late_max < 0
  * no closing asked for (the timing mode): n_cycles REF periods from REF's
  * first edge
  let te = t0 + n_cycles * 20n
  let p0 = t0
  let p1 = te
else
  * run until the logic closes the loop (its g measured): the bench top's
  * closed output, the logic's loop_on, rises at the ckr edge after REF edge
  * j_close; at REF edge j_late_max at the latest
  let tl = t0 + (j_late_max + 1) * 20n
  delete all
  stop when v(closed) > $&vh
  stop when time > $&tl
  resume
  let tn = time[length(time)-1]
  if tn > tl - 1p
    echo "loop_t: the loop did not close by REF edge" $&j_late_max ": the run is void"
    quit 1
  end
  * the REF edge whose word first met the closed loop; ten cycles after it
  let jc = floor((tn - t0) / 20n + 0.5)
  echo j_closed = $&jc
  let te = t0 + (jc + n_cycles + 2.2) * 20n
  let p0 = t0 + (jc + 1) * 20n
  let p1 = p0 + n_cycles * 20n
end
delete all
stop when time > $&te
resume
meas tran iavg avg i(vdda) from=$&p0 to=$&p1
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(refsrc) v(xtop.dco) v(div) v(ftune) v(modv)
quit
.endc
.end
