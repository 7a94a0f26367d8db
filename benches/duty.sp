Olispan duty bench: DCO near 1000 MHz through outbuf into 200 fF
* The DCO (with its bias) runs at header code 2, fine 128; a band search (4 short
* runs, en high, ring kicked by .ic) picks the band nearest 1000 MHz. The last run
* starts from en low: en rises through 1 kohm with an 80 ps edge at 1 ns, which
* also gives the bias settling time (vbp within 3% of its step, ripple included). Duty cycle at outbuf's output (vdd/2
* crossings, one whole period after start-up and settling), with the DCO's own out
* duty and edges. out carries outbuf plus 30 fF (TDC 10 fF, divider 5 fF, retime
* 5 fF, 10 fF wire). Code pins through 1 kohm from DC levels. Wire 0.25 C_min.
.param vdd=1.8
.param band=8
.csparam vddc={vdd}
.option method=trap bypass=1
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Ven pen 0 {vdd}
Ren pen en 1k
Vh0 ph0 0 0
Rh0 ph0 h0 1k
Vh1 ph1 0 {vdd}
Rh1 ph1 h1 1k
Vb0 pb0 0 0
Rb0 pb0 b0 1k
Vb1 pb1 0 0
Rb1 pb1 b1 1k
Vb2 pb2 0 0
Rb2 pb2 b2 1k
Vb3 pb3 0 {vdd}
Rb3 pb3 b3 1k
Vf0 pfl 0 0
Rf0 pfl f0 1k
Rf1 pfl f1 1k
Rf2 pfl f2 1k
Rf3 pfl f3 1k
Rf4 pfl f4 1k
Rf5 pfl f5 1k
Rf6 pfl f6 1k
Vf7 pf7 0 {vdd}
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
let lo = 0
let hi = 15
let b = 0
let bsel = 0
let best = 1e9
let fm = 0
let v0 = 0
let n = 0
* binary search on band (frequency falls as band rises), fine 128
while n < 4
  let b = floor((lo+hi)/2)
  let v0 = vd*(b-2*floor(b/2))
  alter vb0 dc = v0
  let v0 = vd*(floor(b/2)-2*floor(b/4))
  alter vb1 dc = v0
  let v0 = vd*(floor(b/4)-2*floor(b/8))
  alter vb2 dc = v0
  let v0 = vd*floor(b/8)
  alter vb3 dc = v0
  tran 1p 14n 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=4
  meas tran tb when v(out)=$&vh rise=8
  if (ta > 0) & (tb > ta)
    let fm = 4/(tb-ta)/1e6
  else
    echo "duty bench: no oscillation in the band search"
    quit 1
  end
  if abs(fm-1000) < best
    let best = abs(fm-1000)
    let bsel = b
  end
  if fm > 1000
    let lo = b + 1
  else
    let hi = b
  end
  destroy all
  let n = n + 1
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
* start-up from en low
alter ven pwl = [ 0 0 1n 0 1.08n $&vd ]
tran 1p 48n 0 15p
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
meas tran r1 when v(clk)=$&vh rise=30
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=31
let s1 = -1
let g1 = -1
let s2 = -1
meas tran s1 when v(out)=$&vh rise=30
meas tran g1 when v(out)=$&vh fall=1 td=$&s1
meas tran s2 when v(out)=$&vh rise=31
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
if (r1 > 0) & (f1 > r1) & (r2 > f1) & (s1 > 0) & (g1 > s1) & (s2 > g1) & (tset > 0) & (orr > 0) & (off > 0) & (crr > 0) & (cff > 0)
  let iob = 0
  meas tran iob avg i(vddo) from=$&r1 to=$&r2
  let duty_pct = 100*(f1-r1)/(r2-r1)
  let out_duty_pct = 100*(g1-s1)/(s2-s1)
  let f_mhz = 1e-6/(r2-r1)
  let band_sel = bsel
  let bias_settle_ns = (tset - 1e-9)*1e9
  let out_rise_ps = orr*1e12
  let out_fall_ps = off*1e12
  let clk_rise_ps = crr*1e12
  let clk_fall_ps = cff*1e12
  let outbuf_power_mw = -iob*vd*1e3
  print duty_pct
  print out_duty_pct
  print f_mhz
  print band_sel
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
