Olispan duty bench: DCO at the loop's operating codes for 1000 MHz with wire 0.25 and 1.2 C_min, through outbuf into 200 fF
* Cells bias, dco, outbuf (spice/*.spice), transistors; with mismatch samples the
* searches below run on the sample's own devices, and both wire estimates on the
* same sample (signoff keeps a run's mismatch across alterparam and reset).
* Each wire estimate (the dco's wire=, 0.25 then 1.2 C_min a node) gets its own
* search and its own judged run, at the codes the sequencer picks there:
* header h = the slowest header code whose band 0 at fine 128 reaches 1.02 x
* 1000 MHz (short runs from header 0 up; with wire 1.2 from wire 0.25's header
* up, since more load only slows the ring); band = the band of h whose fine-128
* frequency is nearest 1000 MHz (bisection on band, frequency falls as band
* rises, then the nearer of the two bracketing bands); fine trimmed to 1000 MHz
* by the line through fine 128 and the end of the fine range on 1000 MHz's
* side, then one correction step from a run at that code (none where the line
* lands on the end already read). Where no header code reaches 1020 MHz the
* fastest code's band 0 at fine 0 is judged and reach_w* is 0 (1 where a code
* reaches it).
* Every run: en high from t = 0, ring kicked by .ic (n1 low), vv started at its
* running level. A vv step at the start couples through the header legs onto
* vbp, which the bias pulls back over ~300 ns (a start at 0.75 vdd read up to
* 3.5% off); vv at its running level reads within ~0.1% from the first
* periods. vvic is the vv that the last run read (0.67 vdd for the first, the
* header's own level for a header read before); a run whose vv moved more than
* 20 mV from its start is read again from the new level (at most twice), so a
* header change costs one or two more runs. Short runs: frequency over ring
* node n1's rising edges 5 to 15 (vv/2), which the output stage's start does
* not move. Device bypass off: with it on, the frequency read early and late in
* the same run differed by ~1%.
* Judged run at each wire: the chosen codes, duty at outbuf's output clk (vdd/2
* crossings) averaged over 10 whole periods from 30 ns (the output stage's DC
* restore settles in ~20 ns), and the DCO's own out duty and edges over the
* same periods. out carries outbuf plus 30 fF (TDC chain input, divider,
* retime clock and 15 fF of wire); clk carries 200 fF. Code pins through
* 1 kohm from DC levels.
* Figures: duty_pct (locked row duty, 45-55 %) = duty_w025_pct or duty_w12_pct,
* whichever is farther from 50; at each wire (_w025, _w12): duty, out_duty (the
* DCO's out), f (frequency judged, MHz), hdr, band, fine (codes judged), reach;
* over both wires (the larger): out and clk 10-90 % edges, outbuf_power_mw;
* runs (transient runs in all).
.param vdd=1.8
.csparam vddc={vdd}
.param wire=0.25
* vv's start level, set for each run
.param vvic=1.3
.option method=trap bypass=0
* Operating point: at ff, 1.89 V, -40 C the .ic-kicked deck's Newton fails, ngspice's
* dynamic gmin stepping fails, and its "true gmin stepping" then reports success on a
* point that is no DC solution (note duty-fast-start). gminsteps=0 sends a failed
* Newton to source stepping, which reaches the true point. Each run starts with
* reset, so its operating point is sought from scratch.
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
Xdut vbp h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 out vdd 0 dco wire={wire}
Cnext out 0 30f
Xob out clk vddo 0 outbuf
Cload clk 0 200f
* stop detect preset running: a free start can fail the operating point (note loop-op-stop-detect)
.ic v(xdut.n1)=0 v(xdut.vv)={vvic} v(xdut.run)={vdd} v(xdut.stp)=0
.control
set num_threads=1
let vd = vddc
let vh = vd/2
let tm = 30e-9
let vvi = 0.67*vd
let vvh = vector(4)
let vr = 0
let nrun = 0
let nrep = 0
let dvv = 0
let rep = 0
* ---- results at each wire: index 0 wire 0.25, 1 wire 1.2 ----
let rduty = vector(2)
let rodut = vector(2)
let rf = vector(2)
let rh = vector(2)
let rb = vector(2)
let rc = vector(2)
let rreach = vector(2)
let rorr = vector(2)
let roff = vector(2)
let rcrr = vector(2)
let rcff = vector(2)
let rpow = vector(2)
let h0start = 0
let w = 0
let st = 0
let h = 0
let b = 0
let fc = 128
let hsel = -1
let reach = 1
let fest = 7e8
let lo = 0
let hi = 15
let flo = 0
let fhi = 0
let fk = 0
let f128 = 0
let fend = 0
let cend = 0
let lsb = 0
let fx = 0
let v0 = 0
let tst = 0
let ta = -1
let tb = -1
let bsel = 0
let fsel = 0
while w < 2
  if w = 1
    alterparam wire = 1.2
    reset
  end
  * ---- search: st 0 header, 1 band bisection, 2 band hi, 3 fine, 4 done ----
  let st = 0
  let h = h0start
  let b = 0
  let fc = 128
  let hsel = -1
  let reach = 1
  * first run sized for 700 MHz (500 MHz with wire 1.2), each next header
  * for the one before (which was slower)
  let fest = 7e8
  if w = 1
    let fest = 5e8
  end
  let lo = 0
  let hi = 15
  let flo = 0
  let fhi = 0
  let fk = 0
  let f128 = 0
  let fend = 0
  let cend = 0
  let lsb = 0
  while st < 4
    * a fresh start for each run's operating point, then the codes
    alterparam vvic = $&vvi
    reset
    let v0 = vd*(h-2*floor(h/2))
    alter vh0 dc = v0
    let v0 = vd*floor(h/2)
    alter vh1 dc = v0
    let v0 = vd*(b-2*floor(b/2))
    alter vb0 dc = v0
    let v0 = vd*(floor(b/2)-2*floor(b/4))
    alter vb1 dc = v0
    let v0 = vd*(floor(b/4)-2*floor(b/8))
    alter vb2 dc = v0
    let v0 = vd*floor(b/8)
    alter vb3 dc = v0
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
    let tst = 2e-9 + 16/fest
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    let vr = vvi/2
    meas tran ta when v(xdut.n1)=$&vr rise=5
    meas tran tb when v(xdut.n1)=$&vr rise=15
    if (ta > 0) & (tb > ta)
      let fx = 10/(tb-ta)
    else
      echo "duty bench: no oscillation in the search (wire index $&w, step $&st)"
      quit 1
    end
    let vvm = 0
    meas tran vvm avg v(xdut.vv) from=$&ta to=$&tb
    let dvv = vvm - vvi
    let vvi = vvm
    let vvh[h] = vvm
    destroy all
    let nrun = nrun + 1
    echo "duty bench: run $&nrun: wire index $&w, step $&st, header $&h, band $&b, fine $&fc: $&fx Hz, vv $&vvi V ($&dvv V from its start)"
    * vv started more than 20 mV off its running level: read again from that level
    let rep = 0
    if (abs(dvv) > 0.02) & (nrep < 2)
      let rep = 1
    end
    let nrep = nrep + rep
    if rep = 0
      let nrep = 0
      if st = 0
        * header: band 0, fine 128 against 1020 MHz
        if fx >= 1.02e9
          let hsel = h
          let lo = 0
          let flo = fx
          let st = 1
          * runs sized for 0.8x the header's band-0 frequency, never shorter
          * than for 700 MHz (the slowest fine setting near 1000 MHz)
          let fest = 0.8*fx
          if fest > 7e8
            let fest = 7e8
          end
          let b = 7
        else
          if h < 3
            let h = h + 1
            let fest = fx
            if vvh[h] > 0
              let vvi = vvh[h]
            end
          else
            * no header code reaches 1020 MHz: the fastest code's band 0, fine 0
            let hsel = 3
            let reach = 0
            let b = 0
            let fc = 0
            let st = 4
            echo "duty bench: no header code reaches 1020 MHz at band 0, fine 128 (wire index $&w); judged at header 3, band 0, fine 0"
          end
        end
      else
        if st = 1
          if fx >= 1e9
            let lo = b
            let flo = fx
          else
            let hi = b
            let fhi = fx
          end
          if hi - lo > 1
            let b = floor((lo+hi)/2)
          else
            if fhi = 0
              let b = hi
              let st = 2
            else
              let st = 3
            end
          end
        else
          if st = 2
            let fhi = fx
            let st = 3
          else
            * fine: fk = 0 line from fine 128 to the range's end, fk = 1 correction
            if fk = 0
              let fend = fx
              let lsb = (f128 - fend)/(cend - 128)
              if lsb <= 0
                echo "duty bench: the fine bank does not tune"
                quit 1
              end
              let fc = 128 + floor((f128 - 1e9)/lsb + 0.5)
              let fk = 1
              if (fc <= 0) & (cend = 0)
                let st = 4
              end
              if (fc >= 255) & (cend = 255)
                let st = 4
              end
            else
              let fc = fc + floor((fx - 1e9)/lsb + 0.5)
              let st = 4
            end
            if fc < 0
              let fc = 0
            end
            if fc > 255
              let fc = 255
            end
          end
        end
        if st = 3
          if fk = 0
            * band nearest 1000 MHz at fine 128, then the fine range's end on 1000 MHz's side
            let b = lo
            let f128 = flo
            if fhi >= 1e9
              let b = hi
              let f128 = fhi
            else
              if 1e9 - fhi < flo - 1e9
                let b = hi
                let f128 = fhi
              end
            end
            let cend = 0
            if f128 > 1e9
              let cend = 255
            end
            let fc = cend
          end
        end
      end
    end
  end
  let bsel = b
  let fsel = fc
  * ---- judged run: en high, ring kicked, vv at its last running level ----
  alterparam vvic = $&vvi
  reset
  let v0 = vd*(h-2*floor(h/2))
  alter vh0 dc = v0
  let v0 = vd*floor(h/2)
  alter vh1 dc = v0
  let v0 = vd*(b-2*floor(b/2))
  alter vb0 dc = v0
  let v0 = vd*(floor(b/2)-2*floor(b/4))
  alter vb1 dc = v0
  let v0 = vd*(floor(b/4)-2*floor(b/8))
  alter vb2 dc = v0
  let v0 = vd*floor(b/8)
  alter vb3 dc = v0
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
  let tst = tm + 13/fest
  tran 1p $&tst 0 15p
  let nrun = nrun + 1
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
  if (r1 > tm) & (f1 > r1) & (r2 > f1) & (r11 > r2) & (s1 > tm) & (g1 > s1) & (s2 > g1) & (s11 > s2) & (orr > 0) & (off > 0) & (crr > 0) & (cff > 0)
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
      echo "duty bench: a duty measure failed (wire index $&w)"
      quit 1
    end
    let iob = 1
    meas tran iob avg i(vddo) from=$&r1 to=$&r11
    if iob >= 0
      echo "duty bench: outbuf's supply current not measured (wire index $&w)"
      quit 1
    end
    let rduty[w] = 100*hi_c/(r11-r1)
    let rodut[w] = 100*hi_o/(s11-s1)
    let rf[w] = 10e-6/(r11-r1)
    let rh[w] = hsel
    let rb[w] = bsel
    let rc[w] = fsel
    let rreach[w] = reach
    let rorr[w] = orr*1e12
    let roff[w] = off*1e12
    let rcrr[w] = crr*1e12
    let rcff[w] = cff*1e12
    let rpow[w] = -iob*vd*1e3
  else
    echo "duty bench: a measure failed (wire index $&w)"
    quit 1
  end
  destroy all
  let h0start = hsel
  let w = w + 1
end
* ---- figures ----
let duty_w025_pct = rduty[0]
let duty_w12_pct = rduty[1]
let duty_pct = duty_w025_pct
if abs(duty_w12_pct - 50) > abs(duty_w025_pct - 50)
  let duty_pct = duty_w12_pct
end
let out_duty_w025_pct = rodut[0]
let out_duty_w12_pct = rodut[1]
let f_w025_mhz = rf[0]
let f_w12_mhz = rf[1]
let hdr_w025 = rh[0]
let band_w025 = rb[0]
let fine_w025 = rc[0]
let reach_w025 = rreach[0]
let hdr_w12 = rh[1]
let band_w12 = rb[1]
let fine_w12 = rc[1]
let reach_w12 = rreach[1]
let runs = nrun
let out_rise_ps = vecmax(rorr)
let out_fall_ps = vecmax(roff)
let clk_rise_ps = vecmax(rcrr)
let clk_fall_ps = vecmax(rcff)
let outbuf_power_mw = vecmax(rpow)
print duty_pct
print duty_w025_pct
print duty_w12_pct
print out_duty_w025_pct
print out_duty_w12_pct
print f_w025_mhz
print f_w12_mhz
print hdr_w025
print band_w025
print fine_w025
print reach_w025
print hdr_w12
print band_w12
print fine_w12
print reach_w12
print runs
* ngspice's cost figures for the last run
rusage totiter
rusage traniter
rusage tranpoints
print out_rise_ps
print out_fall_ps
print clk_rise_ps
print clk_fall_ps
print outbuf_power_mw
.endc
.end
