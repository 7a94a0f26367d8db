Olispan refbuf bench: delay, edges, dither step, power, jitter estimate
* Schematic figures. Three copies of refbuf in one transient, each fed from
* its own {vdd} source (for its power):
*   x1: 50 MHz sine, 0.6 Vpp around vdd/2, through 50 ohm (weakest input)
*   x2: 50 MHz sine, 1.8 Vpp around vdd/2, through 50 ohm
*   x3: 50 MHz square 0..vdd, 1 ns edges, through 50 ohm
* Each ref pin carries its next stage's load: TDC ref pin 30 fF, retime d
* pin 5 fF, 20 fF of wire. After ten cycles of warm-up (periodic steady
* state), the dither code is 0,1,2,3,0 on the rising edges at 220, 240,
* 260, 280, 300 ns; it changes mid-cycle (at the falling
* edge) through 1 kohm with 100 ps edges, like a kit buffer.
* x4: a copy on a slow ramp (36 mV/ns, like the 0.6 Vpp sine) for the
* Schmitt thresholds, then at DC for the .noise jitter estimate.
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

* dither code from the logic
Vd0 d0s 0 PWL(0 0 230n 0 230.1n {vdd} 250n {vdd} 250.1n 0 270n 0 270.1n {vdd} 290n {vdd} 290.1n 0)
Vd1 d1s 0 PWL(0 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)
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
Ct5 ref5 0 55f
* the same with the 50 ohm source's own thermal noise
Vdd6 vdd6 0 {vdd}
Vs6 s6 0 DC {vdd/2} AC 1
R6 s6 in6 50
x6 in6 0 0 ref6 vdd6 0 refbuf
Vhold6 x6.sn 0 {vdd}
Ct6 ref6 0 55f

* next-stage loads: TDC ref pin, retime d pin, wire
Ct1 ref1 0 30f
Cr1 ref1 0 5f
Cw1 ref1 0 20f
Ct2 ref2 0 30f
Cr2 ref2 0 5f
Cw2 ref2 0 20f
Ct3 ref3 0 30f
Cr3 ref3 0 5f
Cw3 ref3 0 20f
Ct4 ref4 0 30f
Cr4 ref4 0 5f
Cw4 ref4 0 20f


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
tran 2p 304n 0 2p
* Schmitt thresholds on x4's ramp
meas tran ttu when v(x4.sn)=$vh fall=1
meas tran ttd when v(x4.sn)=$vh rise=1
meas tran vtu find v(in4) at=ttu
meas tran vtd find v(in4) at=ttd
* delays per edge: input crossing vdd/2 to the next ref crossing vdd/2
foreach k 1 2 3 4 5
  meas tran t1in_$k when v(in1)=$vh rise=$k td=210n
  meas tran t2in_$k when v(in2)=$vh rise=$k td=210n
  meas tran t3in_$k when v(in3)=$vh rise=$k td=210n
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
meas tran tr1 trig v(ref1) val=$v10 rise=3 td=210n targ v(ref1) val=$v90 rise=3 td=210n
meas tran tf1 trig v(ref1) val=$v90 fall=3 td=210n targ v(ref1) val=$v10 fall=3 td=210n
meas tran tr2 trig v(ref2) val=$v10 rise=3 td=210n targ v(ref2) val=$v90 rise=3 td=210n
meas tran tf2 trig v(ref2) val=$v90 fall=3 td=210n targ v(ref2) val=$v10 fall=3 td=210n
meas tran tr3 trig v(ref3) val=$v10 rise=3 td=210n targ v(ref3) val=$v90 rise=3 td=210n
meas tran tf3 trig v(ref3) val=$v90 fall=3 td=210n targ v(ref3) val=$v10 fall=3 td=210n
* supply current over four whole cycles
meas tran i1 avg i(Vdd1) from=220n to=300n
meas tran i2 avg i(Vdd2) from=220n to=300n
meas tran i3 avg i(Vdd3) from=220n to=300n
* every measure above must have succeeded
let need = vector(1)
foreach m ttu ttd vtu vtd t1in_5 t2in_5 t3in_5 t1o_1 t1o_2 t1o_3 t1o_4 t1o_5 t2o_1 t2o_2 t2o_3 t2o_4 t2o_5 t3o_1 t3o_2 t3o_3 t3o_4 t3o_5 tr1 tf1 tr2 tf2 tr3 tf3 i1 i2 i3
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
meas tran a1 when v(in1)=$vlo rise=2 td=210n
meas tran b1 when v(in1)=$vhi rise=2 td=210n
meas tran a2 when v(in2)=$vlo rise=2 td=210n
meas tran b2 when v(in2)=$vhi rise=2 td=210n
meas tran a3 when v(in3)=$vlo rise=2 td=210n
meas tran b3 when v(in3)=$vhi rise=2 td=210n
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
echo "edge_ps = $r_emax"
echo "dither_step_ps = $r_st3"
echo "dither_step_min_ps = $r_stmin"
echo "dither_step_max_ps = $r_stmax"
echo "dither_step_sine06_ps = $r_st1"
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
