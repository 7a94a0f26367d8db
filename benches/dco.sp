Olispan DCO bench: frequency over header, band and fine codes (wire 0.25 and 1.2 C_min)
* Code selection, for reuse (e.g. the loop's behavioural fit):
*   .param hdr  = header code 0..3   (pins hdr1:hdr0, 1 = leg on = faster)
*   .param band = band code 0..15    (pins band3:band0, 1 = varactor on = slower)
*   .param fine = fine code 0..255   (pins fine7:fine0, 1 = varactor on = slower)
*   .param wire = wire-load estimate on each ring node, multiple of C_min
*   .param sweep = 1: the full sweep below, printing the figures;
*   .param sweep = 0: one measurement at (hdr, band, fine, wire), printing f_mhz and power_mw.
* Method: en high and codes static from t = 0, ring kicked by .ic on one ring node,
* frequency from out's rising edges 4 to 10 (vdd/2), power from the vdd source over
* the same whole periods (DCO + bias). Stop time by count: 12 periods of the expected
* frequency plus 2 ns (sweep: 0.7x the last measured frequency, 0.4x of the lowest
* after the switch to wire 1.2; single point: 400 MHz, i.e. 32 ns), so no measure
* fails; a run that still fails stops the deck with an error.
* Code pins are driven from DC levels through 1 kohm (a kit buffer's output
* resistance order); out is loaded by 50 fF, the stated equivalent of the TDC
* chain input (10 fF), divider (5 fF), retime clock (5 fF), outbuf input (~20 fF)
* and 10 fF of wire.
* Figures (wire 0.25 unless named _w12):
*   f_low_mhz, f_high_mhz: lowest / highest over all header, band, fine codes;
*   overlap_pct: least overlap of adjacent bands over the narrower band, all headers;
*   operating header = the fastest code whose band 15 at fine 255 is <= 780 MHz
*     (the rule the sequencer must use); hdr_1000, band_1000: its band holding 1000 MHz;
*   fine_lsb_mhz: mean LSB over the fine range of that band; power_mw: DCO + bias there;
*   fine_margin_mhz: fine range - band step - 29 MHz (R7), least over the bands meeting
*     780-1020 MHz at the operating header (fine_margin_all_mhz: over every header);
*   cover_margin_mhz, cover_w12_margin_mhz: best header's min(f(band 0, fine 0) - 1020,
*     780 - f(band 15, fine 255)), > 0 when some header covers 780-1020 MHz;
*   f_low_w12_mhz, f_high_w12_mhz: the same extremes with wire 1.2 (header extremes).
.param vdd=1.8
.param hdr=3 band=8 fine=128 wire=0.25 sweep=1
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
Cload out 0 50f
.ic v(xdut.n1)=0
.control
set num_threads=1
let vd = vddc
let vh = vd/2
* one measurement: expects tst (stop time); leaves fm (MHz), pm (mW), ok
let fest = 500e6
let nrun = 0
if sweepc = 0
  let fest = 400e6
  let tst = 2e-9 + 12/fest
  let ok = 0
  let tries = 0
  while (ok = 0) & (tries < 3)
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vh rise=4
    meas tran tb when v(out)=$&vh rise=10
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
    let f_mhz = 6/(tb-ta)/1e6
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
* wire 0.25: every header code, every band, fine 0 and 255 (128 runs);
* wire 1.2: every header code at (band 0, fine 0) and (band 15, fine 255) (8 runs).
let fa = vector(64)
let fb = vector(64)
let pa = vector(64)
let pb = vector(64)
let wa = vector(4)
let wb = vector(4)
let nfail = 0
let phase = 0
let fm = 0
let pm = 0
let tst = 0
let ok = 0
let tries = 0
let k = 0
let h = 0
let b = 0
let fc = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let j = 0
let njob = 128
while phase < 2
  if phase = 0
    let h = floor(j/32)
    let b = floor(j/2) - 16*floor(j/32)
    let fc = 255*(j - 2*floor(j/2))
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
  let v0 = vd*fc/255
  alter vf0 dc = v0
  alter vf1 dc = v0
  alter vf2 dc = v0
  alter vf3 dc = v0
  alter vf4 dc = v0
  alter vf5 dc = v0
  alter vf6 dc = v0
  alter vf7 dc = v0
  let tst = 2e-9 + 12/fest
  let ok = 0
  let tries = 0
  while (ok = 0) & (tries < 3)
    tran 1p $&tst 0 15p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vh rise=4
    meas tran tb when v(out)=$&vh rise=10
    if (ta > 0) & (tb > ta)
      let ok = 1
    else
      let tst = tst*2
    end
    let tries = tries + 1
  end
  let fm = 0
  let pm = 0
  if ok = 1
    let iav = 0
    meas tran iav avg i(vdd) from=$&ta to=$&tb
    let fm = 6/(tb-ta)/1e6
    let pm = -iav*vd*1e3
    let fest = 0.7*fm*1e6
    if phase = 1
      let fest = 0.4*fm*1e6
    end
  else
    let nfail = nfail + 1
    let fest = 0.5*fest
  end
  let k = h*16 + b
  if phase = 0
    if fc = 0
      let fa[k] = fm
      let pa[k] = pm
    else
      let fb[k] = fm
      let pb[k] = pm
    end
  else
    if fc = 0
      let wa[h] = fm
    else
      let wb[h] = fm
    end
  end
  destroy all
  let j = j + 1
  if j >= njob
    let phase = phase + 1
    let j = 0
    let njob = 8
    if phase = 1
      let fest = 0.4*vecmin(fb)*1e6
      alterparam wire = 1.2
      reset
    end
  end
end
if nfail > 0
  echo "dco bench: $&nfail runs did not oscillate"
  quit 1
end
* ---- figures ----
let f_low_mhz = vecmin(fb)
let f_high_mhz = vecmax(fa)
let f_low_w12_mhz = vecmin(wb)
let f_high_w12_mhz = vecmax(wa)
* coverage: for some header code, band 0/fine 0 >= 1020 and band 15/fine 255 <= 780
let cover_margin_mhz = -1e3
let cover_w12_margin_mhz = -1e3
let overlap_pct = 1e3
let fine_margin_mhz = 1e3
let fine_margin_all_mhz = 1e3
let step_max_mhz = 0
let best = 1e9
let kbest = 0
let hsel = 0
let d = 0
let h = 0
while h < 4
  let m = fa[h*16] - 1020
  if 780 - fb[h*16+15] < m
    let m = 780 - fb[h*16+15]
  end
  if m > cover_margin_mhz
    let cover_margin_mhz = m
  end
  let m = wa[h] - 1020
  if 780 - wb[h] < m
    let m = 780 - wb[h]
  end
  if m > cover_w12_margin_mhz
    let cover_w12_margin_mhz = m
  end
  let b = 0
  while b < 16
    let k = h*16 + b
    if b < 15
      let w0 = fa[k] - fb[k]
      let w1 = fa[k+1] - fb[k+1]
      let wn = w0
      if w1 < wn
        let wn = w1
      end
      let ov = 100*(fa[k+1] - fb[k])/wn
      if ov < overlap_pct
        let overlap_pct = ov
      end
      let st = fa[k] - fa[k+1]
      if (fb[k] <= 1020) & (fa[k+1] >= 780)
        let fmg = wn - st - 29
        if fmg < fine_margin_all_mhz
          let fine_margin_all_mhz = fmg
        end
      end
    end
    let b = b + 1
  end
  let h = h + 1
end
* operating header (the rule the sequencer should use): the fastest header code whose
* band 15 at fine 255 still reaches <= 780 MHz, so 1000 MHz sits at the most bank
* capacitance (smallest fine LSB); then the band whose range holds 1000 MHz, nearest
* its centre.
let hsel = 0
let h = 0
while h < 4
  if fb[h*16+15] <= 780
    let hsel = h
  end
  let h = h + 1
end
let b = 0
while b < 16
  let k = hsel*16 + b
  let d = abs((fa[k]+fb[k])/2 - 1000)
  if (fb[k] <= 1000) & (fa[k] >= 1000) & (d < best)
    let best = d
    let kbest = k
  end
  let b = b + 1
end
if best > 1e8
  echo "dco bench: no band holds 1000 MHz at the operating header code"
  quit 1
end
* fine range against band step + 29 MHz (R7), at the operating header, bands meeting 780-1020 MHz
let b = 0
while b < 15
  let k = hsel*16 + b
  if (fb[k] <= 1020) & (fa[k+1] >= 780)
    let w0 = fa[k] - fb[k]
    let w1 = fa[k+1] - fb[k+1]
    let wn = w0
    if w1 < wn
      let wn = w1
    end
    let st = fa[k] - fa[k+1]
    if st > step_max_mhz
      let step_max_mhz = st
    end
    let fmg = wn - st - 29
    if fmg < fine_margin_mhz
      let fine_margin_mhz = fmg
    end
  end
  let b = b + 1
end
let fine_lsb_mhz = (fa[kbest] - fb[kbest])/255
let hdr_1000 = floor(kbest/16)
let band_1000 = kbest - 16*hdr_1000
let power_mw = pa[kbest]
if abs(fb[kbest]-1000) < abs(fa[kbest]-1000)
  let power_mw = pb[kbest]
end
print f_low_mhz
print f_high_mhz
print overlap_pct
print fine_lsb_mhz
print power_mw
print f_low_w12_mhz
print f_high_w12_mhz
print cover_margin_mhz
print cover_w12_margin_mhz
print fine_margin_mhz
print fine_margin_all_mhz
print step_max_mhz
print hdr_1000
print band_1000
echo "table: index = header*16 + band; fa = f(fine 0), fb = f(fine 255), MHz, wire 0.25"
print fa fb
.endc
.end
