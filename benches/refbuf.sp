Olispan refbuf bench: delay, edges, dither step over the TDC tap, power, jitter estimate
* Schematic figures. Three copies of refbuf in one transient, each fed from
* its own {vdd} source (for its power):
*   x1: 50 MHz sine, 0.6 Vpp around vdd/2, through 50 ohm (weakest input)
*   x2: 50 MHz sine, 1.8 Vpp around vdd/2, through 50 ohm
*   x3: 50 MHz square 0..vdd, 1 ns edges, through 50 ohm
* x7: the loop's REF source (benches/loop.py: square, 100 ps edges, through
* 50 ohm), dither 0: delay_loop_ps from the source's mid-edge (before the
* 50 ohm) to ref's, as the loop script measures it.
* Each ref pin carries its next stage as in the loop: the TDC's ref pin
* (9.4 fF, measured in the tdc bench, see spice/tdc.spice's header), a real
* retime cell's d pin (its clk held low: master transparent, d's gates
* with their Miller load) and 10 fF of wire, as the loop decks' CwRef.
* After four cycles of warm-up (periodic steady state), the dither code is
* 0,1,2,3,0 on the rising edges at 100, 120, 140, 160, 180 ns; as in the
* loop (the logic's dither register is clocked by ckr, REF retimed by
* the DCO a few ns after REF rises) it changes 3 ns after each rising source
* edge, while node a and ref are high, through 1 kohm with 100 ps edges,
* like a kit buffer. dither_glitch_mv is ref's largest dip below its supply
* while the code changes (3 to 9 ns after each of those edges), over x1-x3.
* x4: a copy on a slow ramp (36 mV/ns, like the 0.6 Vpp sine) for the
* Schmitt thresholds, then at DC for the .noise jitter estimate.
* TDC tap, in the same run: a tdc cell (spice/tdc.spice) with ref held low
* (its chain runs) and en high; its `in` gets one rising (2 ns) and one
* falling (7 ns) edge from a pulse source through 50 ohm (60 ps edges, like
* the DCO's). The tap is one chain stage (the flops compare d(i) and
* d(i+1)): tap_ps is the mean stage delay from d10 to d50 (40 stages),
* averaged over both edges. dither_step_tap is dither_step_ps / tap_ps;
* _min/_max are the least and greatest single step (codes 0->1, 1->2,
* 2->3) over the tap.
* Time step: the transient adapts its step (tmax 20 ps) with trtol=1 and
* reltol=1e-4 instead of a fixed 2 ps.
* Jitter estimate (labelled so; ngspice devices are silent in transient):
* the rising ref_in edge fires the Schmitt when MN2's gate-source voltage
* v(ref_in) - v(xn) reaches its threshold while sn is still high. x5 is a
* copy held there: ref_in at the upper threshold found on x4's ramp, sn
* held at vdd by a bench source (the loop opened at its pre-switch level,
* so the operating point is unique). .noise of v(ref_in, xn) from 10 kHz
* (the jitter band's lower end) to 10 GHz, divided by its DC gain from
* the source, is the input-referred noise; divided by each input's slope
* at the threshold it is that input's added rms jitter. x5's 50 ohm is
* noiseless (noisy=0), so these figures are what refbuf adds; x6 repeats
* the analysis with the source's own thermal noise on refbuf's ~0.3 pF
* input (printed as *_with_source_*). jitter_fs_est is the worst input.
.param vdd=1.8
.option method=trap
.option bypass=1
.option sparse
.option reltol=1e-4 trtol=1

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}

* reference sources through 50 ohm (rising crossings at 20, 40, ... 100 ns)
Vs1 s1 0 SIN({vdd/2} 0.3 50MEG 0 0 0)
R1 s1 in1 50
Vs2 s2 0 SIN({vdd/2} 0.9 50MEG 0 0 0)
R2 s2 in2 50
Vs3 s3 0 PULSE(0 {vdd} 19.5n 1n 1n 9n 20n)
R3 s3 in3 50
Vs4 s4 0 PWL(0 0 50n {vdd} 100n 0)
R4 s4 in4 50

* dither code from the logic: 1 at 103 ns, 2 at 123 ns, 3 at 143 ns, 0 at 163 ns
Vd0 d0s 0 PWL(0 0 103n 0 103.1n {vdd} 123n {vdd} 123.1n 0 143n 0 143.1n {vdd} 163n {vdd} 163.1n 0)
Vd1 d1s 0 PWL(0 0 123n 0 123.1n {vdd} 163n {vdd} 163.1n 0)
Rd0 d0s d0 1k
Rd1 d1s d1 1k

x1 in1 d0 d1 ref1 vdd1 0 refbuf
x2 in2 d0 d1 ref2 vdd2 0 refbuf
x3 in3 d0 d1 ref3 vdd3 0 refbuf
x4 in4 0 0 ref4 vdd4 0 refbuf
Vdd5 vdd5 0 {vdd}
Vs5 s5 0 DC {vdd/2} AC 1
R5 s5 in5 50 noisy=0
x5 in5 0 0 ref5 vdd5 0 refbuf
Vhold x5.sn 0 {vdd}
Ct5 ref5 0 22f $ the loop's ref load (not in the noise path: sn is held)
* the same with the 50 ohm source's own thermal noise
Vdd6 vdd6 0 {vdd}
Vs6 s6 0 DC {vdd/2} AC 1
R6 s6 in6 50
x6 in6 0 0 ref6 vdd6 0 refbuf
Vhold6 x6.sn 0 {vdd}
Ct6 ref6 0 22f $ as Ct5

* the loop's REF source into a fourth copy (dither 0)
Vdd7 vdd7 0 {vdd}
Vs7 s7 0 PULSE(0 {vdd} 19.95n 100p 100p 9.9n 20n)
R7 s7 in7 50
x7 in7 0 0 ref7 vdd7 0 refbuf

* next-stage loads: TDC ref pin (9.4 fF measured), retime's d pin (a real
* retime, clk held low), wire (10 fF, as CwRef in the loop decks)
Ct1 ref1 0 9.4f
xr1 ref1 0 qr1 vdd1 0 retime
Cw1 ref1 0 10f
Ct2 ref2 0 9.4f
xr2 ref2 0 qr2 vdd2 0 retime
Cw2 ref2 0 10f
Ct3 ref3 0 9.4f
xr3 ref3 0 qr3 vdd3 0 retime
Cw3 ref3 0 10f
Ct4 ref4 0 9.4f
xr4 ref4 0 qr4 vdd4 0 retime
Cw4 ref4 0 10f
Ct7 ref7 0 9.4f
xr7 ref7 0 qr7 vdd7 0 retime
Cw7 ref7 0 10f

* TDC tap: ref held low (the chain runs), en high, one rising and one
* falling edge on `in` through 50 ohm; q0..q87 (N = 88, spice/tdc.spice)
Vddt vddt 0 {vdd}
Vst st 0 PULSE(0 {vdd} 2n 60p 60p 5n 400n)
Rst st tin 50
xtdc 0 tin vddt
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21
+ q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40
+ q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78
+ q79 q80 q81 q82 q83 q84 q85 q86 q87
+ vddt 0 tdc

.control
set num_threads=1
option seed=1
let ok = 1
op
let vv = v(vdd1)
let vvh = vv/2
let vv10 = 0.1*vv
let vv90 = 0.9*vv
set vddv = "$&vv"
set vh = "$&vvh"
set v10 = "$&vv10"
set v90 = "$&vv90"
* ---------------- transient ----------------
tran 2p 186n 0 20p
* Schmitt thresholds on x4's ramp
meas tran ttu when v(x4.sn)=$vh fall=1
meas tran ttd when v(x4.sn)=$vh rise=1
meas tran vtu find v(in4) at=ttu
meas tran vtd find v(in4) at=ttd
* delays per edge: input crossing vdd/2 to the next ref crossing vdd/2
foreach k 1 2 3 4 5
  meas tran t1in_$k when v(in1)=$vh rise=$k td=90n
  meas tran t2in_$k when v(in2)=$vh rise=$k td=90n
  meas tran t3in_$k when v(in3)=$vh rise=$k td=90n
end
foreach k 1 2 3 4 5
  let tt = t1in_$k
  meas tran t1o_$k when v(ref1)=$vh rise=1 td=$&tt
  let tt = t2in_$k
  meas tran t2o_$k when v(ref2)=$vh rise=1 td=$&tt
  let tt = t3in_$k
  meas tran t3o_$k when v(ref3)=$vh rise=1 td=$&tt
end
* output edges, 10-90 %, third cycle (code 2)
meas tran tr1 trig v(ref1) val=$v10 rise=3 td=90n targ v(ref1) val=$v90 rise=3 td=90n
meas tran tf1 trig v(ref1) val=$v90 fall=3 td=90n targ v(ref1) val=$v10 fall=3 td=90n
meas tran tr2 trig v(ref2) val=$v10 rise=3 td=90n targ v(ref2) val=$v90 rise=3 td=90n
meas tran tf2 trig v(ref2) val=$v90 fall=3 td=90n targ v(ref2) val=$v10 fall=3 td=90n
meas tran tr3 trig v(ref3) val=$v10 rise=3 td=90n targ v(ref3) val=$v90 rise=3 td=90n
meas tran tf3 trig v(ref3) val=$v90 fall=3 td=90n targ v(ref3) val=$v10 fall=3 td=90n
* supply current over four whole cycles
meas tran i1 avg i(Vdd1) from=100n to=180n
meas tran i2 avg i(Vdd2) from=100n to=180n
meas tran i3 avg i(Vdd3) from=100n to=180n
* the loop's source: source mid-edge to ref's, first edge after warm-up
meas tran t7in when v(s7)=$vh rise=1 td=90n
let tt = t7in
meas tran t7o when v(ref7)=$vh rise=1 td=$&tt
* TDC tap: d10 -> d50 (40 stages), both edges of `in`
meas tran tpa1 when v(xtdc.d10)=$vh cross=1
meas tran tpb1 when v(xtdc.d50)=$vh cross=1
meas tran tpa2 when v(xtdc.d10)=$vh cross=2
meas tran tpb2 when v(xtdc.d50)=$vh cross=2
* ref's dips while the dither code changes (ref high)
meas tran gm1_1 min v(ref1) from=103n to=109n
meas tran gm1_2 min v(ref1) from=123n to=129n
meas tran gm1_3 min v(ref1) from=143n to=149n
meas tran gm1_4 min v(ref1) from=163n to=169n
meas tran gm2_1 min v(ref2) from=103n to=109n
meas tran gm2_2 min v(ref2) from=123n to=129n
meas tran gm2_3 min v(ref2) from=143n to=149n
meas tran gm2_4 min v(ref2) from=163n to=169n
meas tran gm3_1 min v(ref3) from=103n to=109n
meas tran gm3_2 min v(ref3) from=123n to=129n
meas tran gm3_3 min v(ref3) from=143n to=149n
meas tran gm3_4 min v(ref3) from=163n to=169n
* every measure above must have succeeded
let need = vector(1)
foreach m t7in t7o tpa1 tpb1 tpa2 tpb2 gm1_1 gm1_2 gm1_3 gm1_4 gm2_1 gm2_2 gm2_3 gm2_4 gm3_1 gm3_2 gm3_3 gm3_4 ttu ttd vtu vtd t1in_5 t2in_5 t3in_5 t1o_1 t1o_2 t1o_3 t1o_4 t1o_5 t2o_1 t2o_2 t2o_3 t2o_4 t2o_5 t3o_1 t3o_2 t3o_3 t3o_4 t3o_5 tr1 tf1 tr2 tf2 tr3 tf3 i1 i2 i3
  if length($m) = 0
    echo "error: measure $m failed"
    let ok = 0
  else
    if $m = 0
      echo "error: measure $m failed"
      let ok = 0
    end
  end
end
if ok = 0
  echo "error: a transient measure failed, no figures printed"
  quit 1
end
* input slope at the upper threshold on each input (10 mV either side)
let vlo = vtu - 0.01
let vhi = vtu + 0.01
set vlo = "$&vlo"
set vhi = "$&vhi"
meas tran a1 when v(in1)=$vlo rise=2 td=90n
meas tran b1 when v(in1)=$vhi rise=2 td=90n
meas tran a2 when v(in2)=$vlo rise=2 td=90n
meas tran b2 when v(in2)=$vhi rise=2 td=90n
meas tran a3 when v(in3)=$vlo rise=2 td=90n
meas tran b3 when v(in3)=$vhi rise=2 td=90n
foreach m a1 b1 a2 b2 a3 b3
  if length($m) = 0
    let ok = 0
  else
    if $m = 0
      let ok = 0
    end
  end
end
if ok = 0
  echo "error: the 0.6 Vpp sine does not cross the upper threshold +10 mV"
  quit 1
end
let sl1 = 0.02/(b1 - a1)
let sl2 = 0.02/(b2 - a2)
let sl3 = 0.02/(b3 - a3)
let d1 = (t1o_1 - t1in_1)*1e12
let d2 = (t2o_1 - t2in_1)*1e12
let d3 = (t3o_1 - t3in_1)*1e12
let d3r = (t3o_5 - t3in_5)*1e12
* dither steps: edges 2, 3, 4 carry codes 1, 2, 3
let st1 = ((t1o_4 - t1in_4) - (t1o_1 - t1in_1))*1e12/3
let st2 = ((t2o_4 - t2in_4) - (t2o_1 - t2in_1))*1e12/3
let st3 = ((t3o_4 - t3in_4) - (t3o_1 - t3in_1))*1e12/3
let st3a = ((t3o_2 - t3in_2) - (t3o_1 - t3in_1))*1e12
let st3b = ((t3o_3 - t3in_3) - (t3o_2 - t3in_2))*1e12
let st3c = ((t3o_4 - t3in_4) - (t3o_3 - t3in_3))*1e12
let e1 = max(tr1, tf1)*1e12
let e2 = max(tr2, tf2)*1e12
let e3 = max(tr3, tf3)*1e12
let p1 = -i1*$vddv*1e3
let p2 = -i2*$vddv*1e3
let p3 = -i3*$vddv*1e3
let hyst = (vtu - vtd)*1000
let vtul = vtu
let vtdl = vtd
let dmax = max(max(d1, d2), d3)
let emax = max(max(e1, e2), e3)
let pmax = max(max(p1, p2), p3)
let stmin = min(min(st3a, st3b), st3c)
let stmax = max(max(st3a, st3b), st3c)
let step0 = st3
let dl = (t7o - t7in)*1e12
* the tap: both crossings of each node must come from the two `in` edges
let tap1 = (tpb1 - tpa1)*1e12/40
let tap2 = (tpb2 - tpa2)*1e12/40
if (tpa1 < 2n) | (tpb1 > 7n) | (tpa2 < 7n) | (tpb2 > 12n) | (tap1 <= 0) | (tap2 <= 0)
  echo "error: the TDC chain's crossings are not those of the two input edges"
  quit 1
end
let tap = (tap1 + tap2)/2
let str = st3/tap
let strmin = stmin/tap
let strmax = stmax/tap
let gmin = min(min(min(gm1_1, gm1_2), min(gm1_3, gm1_4)), min(min(gm2_1, gm2_2), min(gm2_3, gm2_4)))
let gmin = min(gmin, min(min(gm3_1, gm3_2), min(gm3_3, gm3_4)))
let glitch = ($vddv - gmin)*1000
set r_dl = "$&dl"
set r_tap = "$&tap"
set r_tap1 = "$&tap1"
set r_tap2 = "$&tap2"
set r_str = "$&str"
set r_strmin = "$&strmin"
set r_strmax = "$&strmax"
set r_glitch = "$&glitch"
* keep the transient figures as variables (plots change below)
set r_d1 = "$&d1"
set r_d2 = "$&d2"
set r_d3 = "$&d3"
set r_d3r = "$&d3r"
set r_st1 = "$&st1"
set r_st2 = "$&st2"
set r_st3 = "$&st3"
set r_st3a = "$&st3a"
set r_st3b = "$&st3b"
set r_st3c = "$&st3c"
set r_e1 = "$&e1"
set r_e2 = "$&e2"
set r_e3 = "$&e3"
set r_p1 = "$&p1"
set r_p2 = "$&p2"
set r_p3 = "$&p3"
set r_hyst = "$&hyst"
set r_vtu = "$&vtu"
set r_vtd = "$&vtd"
set r_sl1 = "$&sl1"
set r_sl2 = "$&sl2"
set r_sl3 = "$&sl3"
set r_dmax = "$&dmax"
set r_emax = "$&emax"
set r_pmax = "$&pmax"
set r_stmin = "$&stmin"
set r_stmax = "$&stmax"
* ---------------- .noise jitter estimate ----------------
alter Vs5 dc = $r_vtu
alter Vs6 dc = $r_vtu
noise v(in5,x5.xn) Vs5 dec 20 10k 10G
let ont = onoise_total
set ont = "$&ont"
setplot previous
let h0 = onoise_spectrum[0]/inoise_spectrum[0]
let sigin = $ont/h0
if (h0 < 0.1) | (sigin <= 0)
  echo "error: noise analysis failed"
  quit 1
end
let j1 = sigin/$r_sl1*1e15
let j2 = sigin/$r_sl2*1e15
let j3 = sigin/$r_sl3*1e15
let jw = max(max(j1, j2), j3)
let siguv = sigin*1e6
set r_j1 = "$&j1"
set r_j2 = "$&j2"
set r_j3 = "$&j3"
set r_jw = "$&jw"
set r_sig = "$&siguv"
noise v(in6,x6.xn) Vs6 dec 20 10k 10G
let ont = onoise_total
set ont = "$&ont"
setplot previous
let h0 = onoise_spectrum[0]/inoise_spectrum[0]
let sigin = $ont/h0
if (h0 < 0.1) | (sigin <= 0)
  echo "error: noise analysis failed"
  quit 1
end
let j1 = sigin/$r_sl1*1e15
let siguv = sigin*1e6
set r_js1 = "$&j1"
set r_sigs = "$&siguv"
* ---------------- figures ----------------
echo "delay_ps = $r_d3"
echo "delay_sine06_ps = $r_d1"
echo "delay_sine18_ps = $r_d2"
echo "delay_max_ps = $r_dmax"
echo "delay_loop_ps = $r_dl"
echo "edge_ps = $r_emax"
echo "dither_step_ps = $r_st3"
echo "dither_step_min_ps = $r_stmin"
echo "dither_step_max_ps = $r_stmax"
echo "dither_step_sine06_ps = $r_st1"
echo "tap_ps = $r_tap"
echo "tap_rise_ps = $r_tap1"
echo "tap_fall_ps = $r_tap2"
echo "dither_step_tap = $r_str"
echo "dither_step_min_tap = $r_strmin"
echo "dither_step_max_tap = $r_strmax"
echo "dither_glitch_mv = $r_glitch"
echo "power_mw = $r_pmax"
echo "power_square_mw = $r_p3"
echo "vth_up_v = $r_vtu"
echo "vth_down_v = $r_vtd"
echo "hysteresis_mv = $r_hyst"
echo "noise_in_uv_est = $r_sig"
echo "noise_in_with_source_uv_est = $r_sigs"
echo "jitter_sine06_with_source_fs_est = $r_js1"
echo "jitter_sine06_fs_est = $r_j1"
echo "jitter_sine18_fs_est = $r_j2"
echo "jitter_square_fs_est = $r_j3"
echo "jitter_fs_est = $r_jw"
quit 0
.endc
.end
