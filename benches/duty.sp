Olispan duty bench: DCO at the loop's operating codes for 1000 MHz, through outbuf into 200 fF
* Cells bias, dco, outbuf (spice/*.spice), transistors; with mismatch samples the
* search below runs on the sample's own devices (signoff keeps a run's mismatch
* across alterparam and reset).
* Operating codes, by the rule the loop bench and acquisition use (the DCO bench's
* rule): header h = the slowest header code whose band 0 at fine 128 reaches
* 1000 MHz (short runs from header 0 up); band = the band of h whose fine-128
* frequency is nearest 1000 MHz (bisection on band, frequency falls as band
* rises, then the nearer of the two bracketing bands); fine trimmed to 1000 MHz
* by the straight line through fine 0 and fine 255 in that band, then one
* correction step from a run at that code. Short runs: en high from t = 0, ring
* kicked by .ic, frequency over out's rising edges 20 to 30 (vdd/2).
* Judged run: the chosen codes, en low until 1 ns, then en rises through 1 kohm
* (80 ps source edge): the bias starts, the ring starts; bias_settle_ns = time for
* vbp to stay within 3% of its step. Duty at outbuf's output clk (vdd/2
* crossings) averaged over 10 whole periods from 350 ns (the bias settles to 0.1% of f in ~300 ns from en), and
* the DCO's own out duty and edges over the same periods. out carries outbuf plus
* 30 fF (TDC chain input, divider, retime clock and 15 fF of wire); clk carries
* 200 fF. Code pins through 1 kohm from DC levels. Wire 0.25 C_min.
* Figures: duty_pct (locked row duty, 45-55 %), out_duty_pct, f_mhz (frequency
* judged), hdr_sel, band_sel, fine_sel (codes judged), bias_settle_ns, out and clk
* 10-90 % edges, outbuf_power_mw.
.param vdd=1.8
.csparam vddc={vdd}
.option method=trap bypass=1
* Operating point: at ff, 1.89 V, -40 C the .ic-kicked deck's Newton fails, ngspice's
* dynamic gmin stepping fails, and its "true gmin stepping" then reports success on a
* point that is no DC solution (a DCO bit inverter at 0.57 V with its input at 0 V,
* 286 mA from vdd at t = 0; vbp 0.59 V with en low): runs started there, the search
* read the ring while the bias recovered (~150 ns) and the judged run had no en-low
* start (note "Duty bench: five fast samples gave no value"). gminsteps=0 sends a
* failed Newton to source stepping, which reaches the true point; were that to fail
* too, ngspice would report the operating point as failed and void the run.
.option gminsteps=0
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Ven pen 0 {vdd}
Ren pen en 1k
Vh0 ph0 0 0
Rh0 ph0 h0 1k
Vh1 ph1 0 0
Rh1 ph1 h1 1k
Vb0 pb0 0 0
Rb0 pb0 b0 1k
Vb1 pb1 0 0
Rb1 pb1 b1 1k
Vb2 pb2 0 0
Rb2 pb2 b2 1k
Vb3 pb3 0 0
Rb3 pb3 b3 1k
Vf0 pf0 0 0
Rf0 pf0 f0 1k
Vf1 pf1 0 0
Rf1 pf1 f1 1k
Vf2 pf2 0 0
Rf2 pf2 f2 1k
Vf3 pf3 0 0
Rf3 pf3 f3 1k
Vf4 pf4 0 0
Rf4 pf4 f4 1k
Vf5 pf5 0 0
Rf5 pf5 f5 1k
Vf6 pf6 0 0
Rf6 pf6 f6 1k
Vf7 pf7 0 0
Rf7 pf7 f7 1k
Xbias en vbp vdd 0 bias
Xdut vbp h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 out vdd 0 dco wire=0.25
Cnext out 0 30f
Xob out clk vddo 0 outbuf
Cload clk 0 200f
.ic v(xdut.n1)=0
.control
set num_threads=1
let vd = vddc
let vh = vd/2
let h = 0
let b = 0
let fc = 128
let fx = 0
let fest = 800e6
let nrun = 0
let v0 = 0
let tst = 0
let ta = -1
let tb = -1
* ---- header: slowest code whose band 0, fine 128 reaches 1000 MHz ----
let hsel = -1
let fb0 = 0
let fb15 = 0
alter vf7 dc = vd
while (hsel < 0) & (h < 4)
  let v0 = vd*(h-2*floor(h/2))
  alter vh0 dc = v0
  let v0 = vd*floor(h/2)
  alter vh1 dc = v0
  let tst = 2e-9 + 33/fest
  tran 1p $&tst 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=20
  meas tran tb when v(out)=$&vh rise=30
  if (ta > 0) & (tb > ta)
    let fx = 10/(tb-ta)
  else
    echo "duty bench: no oscillation in the header search"
    quit 1
  end
  destroy all
  if fx >= 1e9
    let hsel = h
  end
  let h = h + 1
end
if hsel < 0
  echo "duty bench: no header code reaches 1000 MHz at band 0, fine 128"
  quit 1
end
* runs sized for 0.8x the header's band-0 frequency, and never shorter than
* for 800 MHz: with a fast header code (header 1 at ~1450 MHz, tt) the slowest
* fine setting of a band near 1000 MHz fell out of the window
let fest = 0.8*fx
if fest > 8e8
  let fest = 8e8
end
* ---- band: bisection for the last band at or above 1000 MHz (fine 128) ----
let lo = 0
let hi = 15
let flo = fx
let fhi = 0
let fm = 0
while hi - lo > 1
  let b = floor((lo+hi)/2)
  let v0 = vd*(b-2*floor(b/2))
  alter vb0 dc = v0
  let v0 = vd*(floor(b/2)-2*floor(b/4))
  alter vb1 dc = v0
  let v0 = vd*(floor(b/4)-2*floor(b/8))
  alter vb2 dc = v0
  let v0 = vd*floor(b/8)
  alter vb3 dc = v0
  let tst = 2e-9 + 33/fest
  tran 1p $&tst 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=20
  meas tran tb when v(out)=$&vh rise=30
  if (ta > 0) & (tb > ta)
    let fm = 10/(tb-ta)
  else
    echo "duty bench: no oscillation in the band search"
    quit 1
  end
  destroy all
  if fm >= 1e9
    let lo = b
    let flo = fm
  else
    let hi = b
    let fhi = fm
  end
end
* band lo is at or above 1000 MHz, band hi below (measure hi if never run)
if fhi = 0
  let b = hi
  let v0 = vd*(b-2*floor(b/2))
  alter vb0 dc = v0
  let v0 = vd*(floor(b/2)-2*floor(b/4))
  alter vb1 dc = v0
  let v0 = vd*(floor(b/4)-2*floor(b/8))
  alter vb2 dc = v0
  let v0 = vd*floor(b/8)
  alter vb3 dc = v0
  let tst = 2e-9 + 33/fest
  tran 1p $&tst 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=20
  meas tran tb when v(out)=$&vh rise=30
  if (ta > 0) & (tb > ta)
    let fhi = 10/(tb-ta)
  else
    echo "duty bench: no oscillation in the band search"
    quit 1
  end
  destroy all
end
let bsel = lo
if fhi >= 1e9
  let bsel = hi
else
  if 1e9 - fhi < flo - 1e9
    let bsel = hi
  end
end
let b = bsel
let v0 = vd*(b-2*floor(b/2))
alter vb0 dc = v0
let v0 = vd*(floor(b/2)-2*floor(b/4))
alter vb1 dc = v0
let v0 = vd*(floor(b/4)-2*floor(b/8))
alter vb2 dc = v0
let v0 = vd*floor(b/8)
alter vb3 dc = v0
* ---- fine: line through fine 0 and fine 255, then one correction ----
let fz = vector(2)
let k = 0
while k < 2
  let v0 = vd*k
  alter vf0 dc = v0
  alter vf1 dc = v0
  alter vf2 dc = v0
  alter vf3 dc = v0
  alter vf4 dc = v0
  alter vf5 dc = v0
  alter vf6 dc = v0
  alter vf7 dc = v0
  let tst = 2e-9 + 33/fest
  tran 1p $&tst 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=20
  meas tran tb when v(out)=$&vh rise=30
  if (ta > 0) & (tb > ta)
    let fz[k] = 10/(tb-ta)
  else
    echo "duty bench: no oscillation in the fine trim"
    quit 1
  end
  destroy all
  let k = k + 1
end
let lsb = (fz[0] - fz[1])/255
if lsb <= 0
  echo "duty bench: the fine bank does not tune"
  quit 1
end
let fc = floor((fz[0] - 1e9)/lsb + 0.5)
let n = 0
while n < 2
  if fc < 0
    let fc = 0
  end
  if fc > 255
    let fc = 255
  end
  let v0 = vd*(fc-2*floor(fc/2))
  alter vf0 dc = v0
  let v0 = vd*(floor(fc/2)-2*floor(fc/4))
  alter vf1 dc = v0
  let v0 = vd*(floor(fc/4)-2*floor(fc/8))
  alter vf2 dc = v0
  let v0 = vd*(floor(fc/8)-2*floor(fc/16))
  alter vf3 dc = v0
  let v0 = vd*(floor(fc/16)-2*floor(fc/32))
  alter vf4 dc = v0
  let v0 = vd*(floor(fc/32)-2*floor(fc/64))
  alter vf5 dc = v0
  let v0 = vd*(floor(fc/64)-2*floor(fc/128))
  alter vf6 dc = v0
  let v0 = vd*floor(fc/128)
  alter vf7 dc = v0
  if n = 0
    let tst = 2e-9 + 33/fest
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vh rise=20
    meas tran tb when v(out)=$&vh rise=30
    if (ta > 0) & (tb > ta)
      let fx = 10/(tb-ta)
    else
      echo "duty bench: no oscillation in the fine trim"
      quit 1
    end
    destroy all
    let fc = fc + floor((fx - 1e9)/lsb + 0.5)
  end
  let n = n + 1
end
* ---- judged run: start-up from en low ----
alter ven pwl = [ 0 0 1n 0 1.08n $&vd ]
let tm = 350e-9
let tst = tm + 13/fest
tran 1p $&tst 0 15p
* the run must start from the en-low state (every header leg off): vbp at vdd
let vbp0 = v(vbp)[0]
if vbp0 < vd - 0.02
  echo "duty bench: the judged run does not start from en low (vbp $&vbp0 V at t = 0)"
  quit 1
end
let vfin = mean(v(vbp)[length(v(vbp))-300,length(v(vbp))-1])
let vtop = vfin + 0.03*(vd - vfin)
let tset = -1
meas tran tset when v(vbp)=$&vtop cross=last
let vlo = vfin - 0.03*(vd - vfin)
let vmn = vecmin(v(vbp))
if vmn < vlo
  let tlo = -1
  meas tran tlo when v(vbp)=$&vlo cross=last
  if tlo > tset
    let tset = tlo
  end
end
let r1 = -1
let f1 = -1
let r2 = -1
let r11 = -1
meas tran r1 when v(clk)=$&vh rise=1 td=$&tm
meas tran r11 when v(clk)=$&vh rise=11 td=$&tm
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=2 td=$&tm
let s1 = -1
let g1 = -1
let s2 = -1
let s11 = -1
meas tran s1 when v(out)=$&vh rise=1 td=$&tm
meas tran s11 when v(out)=$&vh rise=11 td=$&tm
meas tran g1 when v(out)=$&vh fall=1 td=$&s1
meas tran s2 when v(out)=$&vh rise=2 td=$&tm
let v10 = 0.1*vd
let v90 = 0.9*vd
let orr = -1
let off = -1
let crr = -1
let cff = -1
meas tran orr trig v(out) val=$&v10 td=$&g1 rise=1 targ v(out) val=$&v90 td=$&g1 rise=1
meas tran off trig v(out) val=$&v90 td=$&s1 fall=1 targ v(out) val=$&v10 td=$&s1 fall=1
meas tran crr trig v(clk) val=$&v10 td=$&f1 rise=1 targ v(clk) val=$&v90 td=$&f1 rise=1
meas tran cff trig v(clk) val=$&v90 td=$&r1 fall=1 targ v(clk) val=$&v10 td=$&r1 fall=1
if (r1 > tm) & (f1 > r1) & (r2 > f1) & (r11 > r2) & (s1 > tm) & (g1 > s1) & (s2 > g1) & (s11 > s2) & (tset > 0) & (orr > 0) & (off > 0) & (crr > 0) & (cff > 0)
  * duty over 10 whole periods: sum of the high times from r1 (s1) to r11 (s11)
  let hi_c = 0
  let hi_o = 0
  let i = 1
  let nbad = 0
  while i <= 10
    let ra = -1
    let fa = -1
    meas tran ra when v(clk)=$&vh rise=$&i td=$&tm
    meas tran fa when v(clk)=$&vh fall=1 td=$&ra
    let sa = -1
    let ga = -1
    meas tran sa when v(out)=$&vh rise=$&i td=$&tm
    meas tran ga when v(out)=$&vh fall=1 td=$&sa
    if (ra > tm) & (fa > ra) & (sa > tm) & (ga > sa)
      let hi_c = hi_c + fa - ra
      let hi_o = hi_o + ga - sa
    else
      let nbad = nbad + 1
    end
    let i = i + 1
  end
  if nbad > 0
    echo "duty bench: a duty measure failed"
    quit 1
  end
  let iob = 0
  meas tran iob avg i(vddo) from=$&r1 to=$&r11
  let duty_pct = 100*hi_c/(r11-r1)
  let out_duty_pct = 100*hi_o/(s11-s1)
  let f_mhz = 10e-6/(r11-r1)
  let hdr_sel = hsel
  let band_sel = bsel
  let fine_sel = fc
  let bias_settle_ns = (tset - 1e-9)*1e9
  let out_rise_ps = orr*1e12
  let out_fall_ps = off*1e12
  let clk_rise_ps = crr*1e12
  let clk_fall_ps = cff*1e12
  let outbuf_power_mw = -iob*vd*1e3
  print duty_pct
  print out_duty_pct
  print f_mhz
  print hdr_sel
  print band_sel
  print fine_sel
  print bias_settle_ns
  print out_rise_ps
  print out_fall_ps
  print clk_rise_ps
  print clk_fall_ps
  print outbuf_power_mw
else
  echo "duty bench: a measure failed"
  quit 1
end
.endc
.end
