Olispan DCO bench: codes, drift, header steps, temperature
* Cells dco and bias (spice/dco.spice, spice/bias.spice), transistors.
* Code selection, for reuse (e.g. a behavioural fit):
*   .param hdr  = header code 0..3   (pins hdr1:hdr0, 1 = leg on = faster)
*   .param band = band code 0..15    (pins band3:band0, 1 = varactor on = slower)
*   .param fine = fine code 0..255   (pins fine7:fine0, 1 = varactor on = slower)
*   .param wire = wire-load estimate on each ring node, multiple of C_min
*   .param sweep = 1: the full sweep below, printing the figures;
*   .param sweep = 0: one measurement at (hdr, band, fine, wire): f_mhz, power_mw.
* Method: en high and codes static from t = 0, ring kicked by .ic on one ring
* node, vv near its running level; the frequency is read from out's rising
* edges 40 to 50 (vdd/2) and power from the vdd source over the same whole
* periods (DCO + bias).
* Stop time by count: 53 periods of 0.8x the last measured frequency plus 2 ns
* (doubled up to three times if a measure still fails; then the deck stops with an
* error). Code pins are driven from DC levels through 1 kohm (a kit buffer's output
* resistance order); out is loaded by 45 fF: TDC chain input, divider, retime
* clock and outbuf input (~30 fF) and 15 fF of wire.
* Runs: wire 0.25: every header code x every band x fine 0, 128, 255 (192 runs);
* wire 1.2: every header code at (band 0, fine 0) and (band 15, fine 255) (8 runs);
* drift: one 2.4 us run at wire 0.25 (below), alone at reltol 1e-4, a 10 ps step
* ceiling and no device bypass; header steps: one 1.9 us run, the same but a
* 20 ps ceiling; temperature: four short runs at -40 and 125 C, no bypass.
* Header/band rule (the sequencer's): for a target f, h(f) is the slowest
* header code whose band 0 at mid fine (128) reaches 1.02 f; the band is the
* one of h(f) whose mid-fine frequency is nearest f.
* Figures (wire 0.25 unless named _w12; MHz unless named otherwise):
*   f_low_mhz, f_high_mhz: lowest / highest over all codes (locked rows);
*   overlap_pct: least overlap of adjacent bands over the narrower band's fine
*     range, every header code (locked row band_overlap);
*   hstep1..hstep3: f(h, band 0, fine 128) / f(h-1, band 0, fine 128);
*   span_h0..span_h3: f(h, band 0, fine 128) / f(h, band 15, fine 128);
*   hdr_1000, band_1000, hdr_796: h(1000), its band, h(796);
*   f_visit_max_mhz: f(h(1000), band 0, fine 0), the highest frequency acquisition
*     may visit; f_visit_min_mhz: f(header 0, band 15, fine 255), the lowest;
*   fine_lsb_mhz: (f(fine 0) - f(fine 255))/255 at (h(1000), band_1000);
*   fine_gain_ratio: largest / smallest fine LSB over the bands the loop uses
*     (h(f) and its band, f = 796..1000 MHz by 2 MHz);
*   fine_margin_mhz: least of fine range - band step - 29 MHz (4 search + 5 spread
*     + 20 drift) over those bands and their neighbours in the same header code
*     (band step between mid-fine frequencies; fine range the smaller of the two);
*   power_mw: DCO + bias at (h(1000), band_1000, fine 128);
*   cover_margin_mhz, cover_w12_margin_mhz: min(f_high - 1020, 780 - f_low) at wire
*     0.25 and 1.2 (> 0: the codes cover 780-1020 MHz);
*   f_low_w12_mhz, f_high_w12_mhz: the extremes with wire 1.2;
*   drift_mhz, drift_lsb: f(2 us after a code change) - f(100 ns after), each over
*     40 periods, in MHz and in fine LSBs. The change:
*     (h(1000), band_1000 xor 15, fine 127) -> (h(1000), band_1000, fine 128) at
*     150 ns, so every band and fine switch toggles (pins through 1 kohm, 50 ps
*     source edges); f_drift_100ns_mhz, f_drift_2us_mhz are the two readings;
*   f_hup_05_mhz, f_hup_08_mhz, f_hdn_05_mhz, f_hdn_08_mhz: 0.5 and 0.8 us after a
*     header step up and back down at (h(1000), band_1000, fine 128);
*     hdr_settle_pct: the worse |f(0.5 us) / f(0.8 us) - 1| in percent;
*   band_796: the band of h(796) nearest 796 MHz at fine 128;
*   f_1000_m40_mhz, f_1000_125_mhz, tc_1000: f at -40 and 125 C and their ratio at
*     (h(1000), band_1000, fine 128); f_796_*, tc_796 the same at (h(796),
*     band_796, fine 128).
.param vdd=1.8
.param hdr=0 band=8 fine=128 wire=0.25 sweep=1
.csparam vddc={vdd}
.csparam hdrc={hdr}
.csparam bandc={band}
.csparam finec={fine}
.csparam sweepc={sweep}
.option method=trap bypass=1
Vdd vdd 0 {vdd}
Ven pen 0 {vdd}
Ren pen en 1k
Vh0 ph0 0 {vdd*(hdr-2*floor(hdr/2))}
Rh0 ph0 h0 1k
Vh1 ph1 0 {vdd*floor(hdr/2)}
Rh1 ph1 h1 1k
Vb0 pb0 0 {vdd*(band-2*floor(band/2))}
Rb0 pb0 b0 1k
Vb1 pb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rb1 pb1 b1 1k
Vb2 pb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rb2 pb2 b2 1k
Vb3 pb3 0 {vdd*floor(band/8)}
Rb3 pb3 b3 1k
Vf0 pf0 0 {vdd*(fine-2*floor(fine/2))}
Rf0 pf0 f0 1k
Vf1 pf1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Rf1 pf1 f1 1k
Vf2 pf2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Rf2 pf2 f2 1k
Vf3 pf3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Rf3 pf3 f3 1k
Vf4 pf4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Rf4 pf4 f4 1k
Vf5 pf5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Rf5 pf5 f5 1k
Vf6 pf6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Rf6 pf6 f6 1k
Vf7 pf7 0 {vdd*floor(fine/128)}
Rf7 pf7 f7 1k
Xbias en vbp vdd 0 bias
Xdut vbp h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 out vdd 0 dco wire={wire}
Cload out 0 45f
* stop detect preset running: a free start can fail the operating point (note loop-op-stop-detect)
.ic v(xdut.n1)=0 v(xdut.vv)={0.75*vdd} v(xdut.run)={vdd} v(xdut.stp)=0
.control
set num_threads=1
let vd = vddc
let vh = vd/2
let fest = 500e6
if sweepc = 0
  let tst = 2e-9 + 53/fest
  let ok = 0
  let tries = 0
  while (ok = 0) & (tries < 3)
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vh rise=40
    meas tran tb when v(out)=$&vh rise=50
    if (ta > 0) & (tb > ta)
      let ok = 1
    else
      let tst = tst*2
    end
    let tries = tries + 1
  end
  if ok = 1
    let iav = 0
    meas tran iav avg i(vdd) from=$&ta to=$&tb
    let f_mhz = 10/(tb-ta)/1e6
    let power_mw = -iav*vd*1e3
    print f_mhz
    print power_mw
  else
    echo "dco bench: no oscillation measured"
    quit 1
  end
  quit 0
end
* ---- full sweep ----
let fa = vector(64)
let fm = vector(64)
let fb = vector(64)
let pm = vector(64)
let wa = vector(4)
let wb = vector(4)
let nfail = 0
let phase = 0
let fx = 0
let px = 0
let tst = 0
let ok = 0
let tries = 0
let k = 0
let h = 0
let b = 0
let fc = 0
let c = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let j = 0
let njob = 192
while phase < 2
  if phase = 0
    let h = floor(j/48)
    let b = floor(j/3) - 16*h
    let c = j - 3*floor(j/3)
    let fc = 128*c
    if c = 2
      let fc = 255
    end
  else
    let h = floor(j/2)
    let b = 15*(j - 2*floor(j/2))
    let fc = 255*(j - 2*floor(j/2))
  end
  let v0 = vd*(h-2*floor(h/2))
  let v1 = vd*floor(h/2)
  alter vh0 dc = v0
  alter vh1 dc = v1
  let v0 = vd*(b-2*floor(b/2))
  let v1 = vd*(floor(b/2)-2*floor(b/4))
  let v2 = vd*(floor(b/4)-2*floor(b/8))
  let v3 = vd*floor(b/8)
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  alter vb3 dc = v3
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
  let tst = 2e-9 + 53/fest
  let ok = 0
  let tries = 0
  while (ok = 0) & (tries < 3)
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vh rise=40
    meas tran tb when v(out)=$&vh rise=50
    if (ta > 0) & (tb > ta)
      let ok = 1
    else
      let tst = tst*2
      destroy all
    end
    let tries = tries + 1
  end
  let fx = 0
  let px = 0
  if ok = 1
    let iav = 0
    meas tran iav avg i(vdd) from=$&ta to=$&tb
    let fx = 10/(tb-ta)/1e6
    let px = -iav*vd*1e3
    let fest = 0.8*fx*1e6
    if phase = 1
      let fest = 0.6*fx*1e6
    end
  else
    let nfail = nfail + 1
    let fest = 0.5*fest
  end
  let k = h*16 + b
  if phase = 0
    if c = 0
      let fa[k] = fx
    end
    if c = 1
      let fm[k] = fx
      let pm[k] = px
    end
    if c = 2
      let fb[k] = fx
    end
  else
    if fc = 0
      let wa[h] = fx
    else
      let wb[h] = fx
    end
  end
  destroy all
  let j = j + 1
  if j >= njob
    let phase = phase + 1
    let j = 0
    let njob = 8
    if phase = 1
      let fest = 0.45*vecmin(fb)*1e6
      alterparam wire = 1.2
      reset
    end
  end
end
if nfail > 0
  echo "dco bench: $&nfail runs did not oscillate"
  quit 1
end
* ---- figures from the table ----
let f_low_mhz = vecmin(fb)
let f_high_mhz = vecmax(fa)
let f_low_w12_mhz = vecmin(wb)
let f_high_w12_mhz = vecmax(wa)
let cover_margin_mhz = f_high_mhz - 1020
if 780 - f_low_mhz < cover_margin_mhz
  let cover_margin_mhz = 780 - f_low_mhz
end
let cover_w12_margin_mhz = f_high_w12_mhz - 1020
if 780 - f_low_w12_mhz < cover_w12_margin_mhz
  let cover_w12_margin_mhz = 780 - f_low_w12_mhz
end
let overlap_pct = 1e3
let h = 0
while h < 4
  let b = 0
  while b < 15
    let k = h*16 + b
    let wn = fa[k] - fb[k]
    if fa[k+1] - fb[k+1] < wn
      let wn = fa[k+1] - fb[k+1]
    end
    let ov = 100*(fa[k+1] - fb[k])/wn
    if ov < overlap_pct
      let overlap_pct = ov
    end
    let b = b + 1
  end
  let h = h + 1
end
let hstep1 = fm[16]/fm[0]
let hstep2 = fm[32]/fm[16]
let hstep3 = fm[48]/fm[32]
let span_h0 = fm[0]/fm[15]
let span_h1 = fm[16]/fm[31]
let span_h2 = fm[32]/fm[47]
let span_h3 = fm[48]/fm[63]
* h(f): slowest header whose band 0 at mid fine reaches f
let hdr_1000 = -1
let hdr_796 = -1
let h = 3
while h >= 0
  if fm[h*16] >= 1020
    let hdr_1000 = h
  end
  if fm[h*16] >= 812
    let hdr_796 = h
  end
  let h = h - 1
end
if (hdr_1000 < 0) | (hdr_796 < 0)
  echo "dco bench: no header code reaches 1.02 x 1000 MHz (or 796 MHz) at band 0, fine 128"
  quit 1
end
* bands the loop uses: f = 796..1000 MHz by 2; fine gain and fine margin there
let used = vector(64)
let used = used*0
let ff = 796
let band_1000 = 0
while ff <= 1000
  let hf = 3
  let h = 3
  while h >= 0
    if fm[h*16] >= 1.02*ff
      let hf = h
    end
    let h = h - 1
  end
  let best = 1e9
  let bf = 0
  let b = 0
  while b < 16
    if abs(fm[hf*16+b] - ff) < best
      let best = abs(fm[hf*16+b] - ff)
      let bf = b
    end
    let b = b + 1
  end
  let used[hf*16+bf] = 1
  if ff = 1000
    let band_1000 = bf
  end
  let ff = ff + 2
end
let gmax = 0
let gmin = 1e9
let fine_margin_mhz = 1e3
let k = 0
while k < 64
  if used[k] = 1
    let g = (fa[k] - fb[k])/255
    if g > gmax
      let gmax = g
    end
    if g < gmin
      let gmin = g
    end
    let b = k - 16*floor(k/16)
    let nb = -1
    while nb <= 1
      if (b + nb >= 0) & (b + nb <= 15)
        let wn = fa[k] - fb[k]
        if fa[k+nb] - fb[k+nb] < wn
          let wn = fa[k+nb] - fb[k+nb]
        end
        let fmg = wn - abs(fm[k] - fm[k+nb]) - 29
        if fmg < fine_margin_mhz
          let fine_margin_mhz = fmg
        end
      end
      let nb = nb + 2
    end
  end
  let k = k + 1
end
let fine_gain_ratio = gmax/gmin
let kop = hdr_1000*16 + band_1000
let fine_lsb_mhz = (fa[kop] - fb[kop])/255
let power_mw = pm[kop]
let f_visit_max_mhz = fa[hdr_1000*16]
let f_visit_min_mhz = fb[15]
* cost so far
rusage cputime
* ---- drift after a code change (wire 0.25) ----
* This run alone at reltol 1e-4, a 10 ps step ceiling and bypass=0. With the sweep's
* settings the ring's frequency wanders by +-1..2 MHz over hundreds of ns at constant
* codes (scratch runs, DCO + bias + outbuf, tt, 20 ns windows: std 0.4-0.8 MHz at
* reltol 1e-3; 0.05 MHz at 1e-4 with 10 ps), several fine LSBs against the 0.1 LSB
* limit. At 1e-4 and 10 ps with device bypass on, vbp still settles to a level that
* depends on the codes (594.8 mV at band 15, 596.4 mV at band 0, tt) over ~150 ns
* after a change and wanders by +-0.1 mV (+-0.6 MHz); with bypass=0 vbp is 596.09 mV
* at both codes and the frequency settles within 0.02 MHz by 100 ns (note dco-drift).
* The sweep's 200 short runs keep 1e-3, 15 ps and bypass, for the bench's ~15 minutes
* a corner; their figures carry bypass's code-dependent offsets of up to ~1%.
alterparam wire = 0.25
reset
option reltol=1e-4 bypass=0
let tc = 150e-9
let te = tc + 50e-12
let v0 = vd*(hdr_1000-2*floor(hdr_1000/2))
let v1 = vd*floor(hdr_1000/2)
alter vh0 dc = v0
alter vh1 dc = v1
let bb = 15 - band_1000
let b = band_1000
let v0 = vd*(bb-2*floor(bb/2))
let v1 = vd*(b-2*floor(b/2))
alter vb0 pwl = [ 0 $&v0 $&tc $&v0 $&te $&v1 ]
let v0 = vd*(floor(bb/2)-2*floor(bb/4))
let v1 = vd*(floor(b/2)-2*floor(b/4))
alter vb1 pwl = [ 0 $&v0 $&tc $&v0 $&te $&v1 ]
let v0 = vd*(floor(bb/4)-2*floor(bb/8))
let v1 = vd*(floor(b/4)-2*floor(b/8))
alter vb2 pwl = [ 0 $&v0 $&tc $&v0 $&te $&v1 ]
let v0 = vd*floor(bb/8)
let v1 = vd*floor(b/8)
alter vb3 pwl = [ 0 $&v0 $&tc $&v0 $&te $&v1 ]
* fine 127 -> 128: bits 0-6 fall, bit 7 rises
alter vf0 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf1 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf2 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf3 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf4 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf5 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf6 pwl = [ 0 $&vd $&tc $&vd $&te 0 ]
alter vf7 pwl = [ 0 0 $&tc 0 $&te $&vd ]
let t1 = tc + 100e-9
let t2 = tc + 2e-6
let tst = t2 + 60/(0.8*fm[kop]*1e6)
tran 1p $&tst 0 10p
let d1a = -1
let d1b = -1
let d2a = -1
let d2b = -1
meas tran d1a when v(out)=$&vh rise=1 td=$&t1
meas tran d1b when v(out)=$&vh rise=41 td=$&t1
meas tran d2a when v(out)=$&vh rise=1 td=$&t2
meas tran d2b when v(out)=$&vh rise=41 td=$&t2
if (d1a > t1) & (d1b > d1a) & (d2a > t2) & (d2b > d2a)
  let f_drift_100ns_mhz = 40/(d1b-d1a)/1e6
  let f_drift_2us_mhz = 40/(d2b-d2a)/1e6
  let drift_mhz = f_drift_2us_mhz - f_drift_100ns_mhz
  let drift_lsb = drift_mhz/fine_lsb_mhz
else
  echo "dco bench: the drift run's measures failed"
  quit 1
end
* keep the drift figures in the const plot, which outlives the runs below
set sv1 = "$&f_drift_100ns_mhz"
set sv2 = "$&f_drift_2us_mhz"
set sv3 = "$&drift_mhz"
set sv4 = "$&drift_lsb"
destroy all
let f_drift_100ns_mhz = $sv1
let f_drift_2us_mhz = $sv2
let drift_mhz = $sv3
let drift_lsb = $sv4
* cost so far
rusage cputime
* ---- header steps (the drift run's settings, a 20 ps step ceiling) ----
* (h(1000), band_1000, fine 128); the header goes one code up (down from code
* 3) at 100 ns and back at 1 us; f over 40 periods from 0.5 us and from
* 0.8 us after each change (the latter the settled reading: vbp settles in
* well under 0.3 us)
let hs1 = hdr_1000 + 1
if hdr_1000 = 3
  let hs1 = 2
end
let tu = 100e-9
let tue = tu + 50e-12
let td = 1.0e-6
let tde = td + 50e-12
alter vf0 pwl = [ 0 0 1 0 ]
alter vf1 pwl = [ 0 0 1 0 ]
alter vf2 pwl = [ 0 0 1 0 ]
alter vf3 pwl = [ 0 0 1 0 ]
alter vf4 pwl = [ 0 0 1 0 ]
alter vf5 pwl = [ 0 0 1 0 ]
alter vf6 pwl = [ 0 0 1 0 ]
alter vf7 pwl = [ 0 $&vd 1 $&vd ]
let b = band_1000
let v0 = vd*(b-2*floor(b/2))
alter vb0 pwl = [ 0 $&v0 1 $&v0 ]
let v0 = vd*(floor(b/2)-2*floor(b/4))
alter vb1 pwl = [ 0 $&v0 1 $&v0 ]
let v0 = vd*(floor(b/4)-2*floor(b/8))
alter vb2 pwl = [ 0 $&v0 1 $&v0 ]
let v0 = vd*floor(b/8)
alter vb3 pwl = [ 0 $&v0 1 $&v0 ]
let v0 = vd*(hdr_1000-2*floor(hdr_1000/2))
let v1 = vd*(hs1-2*floor(hs1/2))
alter vh0 pwl = [ 0 $&v0 $&tu $&v0 $&tue $&v1 $&td $&v1 $&tde $&v0 ]
let v0 = vd*floor(hdr_1000/2)
let v1 = vd*floor(hs1/2)
alter vh1 pwl = [ 0 $&v0 $&tu $&v0 $&tue $&v1 $&td $&v1 $&tde $&v0 ]
let tst = td + 0.8e-6 + 60/(0.8*fm[kop]*1e6)
tran 1p $&tst 0 20p
let t0 = tu + 0.5e-6
let ea = -1
let eb = -1
meas tran ea when v(out)=$&vh rise=1 td=$&t0
meas tran eb when v(out)=$&vh rise=41 td=$&t0
if (ea > t0) & (eb > ea)
  let hqk = 40/(eb-ea)/1e6
  set hq0 = "$&hqk"
else
  echo "dco bench: the header-step run's measures failed"
  quit 1
end
let t0 = tu + 0.8e-6
let ea = -1
let eb = -1
meas tran ea when v(out)=$&vh rise=1 td=$&t0
meas tran eb when v(out)=$&vh rise=41 td=$&t0
if (ea > t0) & (eb > ea)
  let hqk = 40/(eb-ea)/1e6
  set hq1 = "$&hqk"
else
  echo "dco bench: the header-step run's measures failed"
  quit 1
end
let t0 = td + 0.5e-6
let ea = -1
let eb = -1
meas tran ea when v(out)=$&vh rise=1 td=$&t0
meas tran eb when v(out)=$&vh rise=41 td=$&t0
if (ea > t0) & (eb > ea)
  let hqk = 40/(eb-ea)/1e6
  set hq2 = "$&hqk"
else
  echo "dco bench: the header-step run's measures failed"
  quit 1
end
let t0 = td + 0.8e-6
let ea = -1
let eb = -1
meas tran ea when v(out)=$&vh rise=1 td=$&t0
meas tran eb when v(out)=$&vh rise=41 td=$&t0
if (ea > t0) & (eb > ea)
  let hqk = 40/(eb-ea)/1e6
  set hq3 = "$&hqk"
else
  echo "dco bench: the header-step run's measures failed"
  quit 1
end
* the readings into the const plot, which outlives the runs below
destroy all
let f_hup_05_mhz = $hq0
let f_hup_08_mhz = $hq1
let f_hdn_05_mhz = $hq2
let f_hdn_08_mhz = $hq3
let hdr_settle_pct = 100*abs(f_hup_05_mhz/f_hup_08_mhz - 1)
if 100*abs(f_hdn_05_mhz/f_hdn_08_mhz - 1) > hdr_settle_pct
  let hdr_settle_pct = 100*abs(f_hdn_05_mhz/f_hdn_08_mhz - 1)
end
* cost so far
rusage cputime
* ---- temperature: f(125 C) / f(-40 C) at the lock codes ----
* (h(1000), band_1000, fine 128) and (h(796), band_796, fine 128) at this
* corner's process and supply, without device bypass (it moves a code's
* frequency by up to ~3%, note dco-bypass-wander)
let band_796 = 0
let best = 1e9
let b = 0
while b < 16
  if abs(fm[hdr_796*16+b] - 796) < best
    let best = abs(fm[hdr_796*16+b] - 796)
    let band_796 = b
  end
  let b = b + 1
end
option reltol=1e-3 bypass=0
let tq = vector(4)
let k = 0
while k < 4
  let h = hdr_1000
  let b = band_1000
  if k > 1
    let h = hdr_796
    let b = band_796
  end
  let kt = k - 2*floor(k/2)
  if kt = 0
    option temp=-40
  else
    option temp=125
  end
  let v0 = vd*(h-2*floor(h/2))
  alter vh0 pwl = [ 0 $&v0 1 $&v0 ]
  let v0 = vd*floor(h/2)
  alter vh1 pwl = [ 0 $&v0 1 $&v0 ]
  let v0 = vd*(b-2*floor(b/2))
  alter vb0 pwl = [ 0 $&v0 1 $&v0 ]
  let v0 = vd*(floor(b/2)-2*floor(b/4))
  alter vb1 pwl = [ 0 $&v0 1 $&v0 ]
  let v0 = vd*(floor(b/4)-2*floor(b/8))
  alter vb2 pwl = [ 0 $&v0 1 $&v0 ]
  let v0 = vd*floor(b/8)
  alter vb3 pwl = [ 0 $&v0 1 $&v0 ]
  let tst = 2e-9 + 53/(0.6*fm[h*16+b]*1e6)
  tran 1p $&tst 0 15p
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=40
  meas tran tb when v(out)=$&vh rise=50
  if (ta > 0) & (tb > ta)
    let tq[k] = 10/(tb-ta)/1e6
  else
    echo "dco bench: a temperature run's measures failed"
    quit 1
  end
  destroy all
  let k = k + 1
end
let f_1000_m40_mhz = tq[0]
let f_1000_125_mhz = tq[1]
let f_796_m40_mhz = tq[2]
let f_796_125_mhz = tq[3]
let tc_1000 = tq[1]/tq[0]
let tc_796 = tq[3]/tq[2]
print f_low_mhz
print f_high_mhz
print overlap_pct
print hstep1
print hstep2
print hstep3
print span_h0
print span_h1
print span_h2
print span_h3
print hdr_1000
print band_1000
print hdr_796
print f_visit_max_mhz
print f_visit_min_mhz
print fine_lsb_mhz
print fine_gain_ratio
print fine_margin_mhz
print power_mw
print cover_margin_mhz
print cover_w12_margin_mhz
print f_low_w12_mhz
print f_high_w12_mhz
print f_drift_100ns_mhz
print f_drift_2us_mhz
print drift_mhz
print drift_lsb
print f_hup_05_mhz
print f_hup_08_mhz
print f_hdn_05_mhz
print f_hdn_08_mhz
print hdr_settle_pct
print band_796
print f_1000_m40_mhz
print f_1000_125_mhz
print f_796_m40_mhz
print f_796_125_mhz
print tc_1000
print tc_796
* cost in all
rusage cputime
echo "table: index = header*16 + band; fa, fm, fb = f at fine 0, 128, 255 (MHz), wire 0.25"
print fa fm fb
.endc
.end
