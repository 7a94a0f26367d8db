Olispan DCO hold margin
* Cells dco and bias, transistors, wire 0.25 C_min a node.
* Drive and load as benches/dco_ends.sp: codes through 1 kohm, out into
* 45 fF, en high from t = 0, the ring kicked by .ic, no device bypass.
* The deck sets temperature and supply itself over five points P: -40 and
* 125 C at 1.71 and 1.89 V, and 27 C at 1.8 V (Vdd, en, the code pins' high
* level and the vdd/2 threshold follow the supply).
* A run holds one header and steps band and fine pins by PWL (50 ps edges),
* one code a slot. Its first slot is read once the start has settled (tsl),
* each later one nset periods after a step to the next band, nstep after
* any other (a step of the fine pins or over bands leaves a slow tail). A
* reading is nwa (acquisition) or nwh (hold) periods of out's rising edges
* at vdd/2. The first slot is also read 30 edges earlier: if the two differ
* by more than gtol the run is repeated with twice the settling. Slot
* lengths come from estimates; a slot whose reading overruns it is run
* again from the frequencies read.
* Runs: acquisition, at each point A and header h = 0, 1, ... until band 0
* at fine 128 reaches N_t(1000 MHz): band 0 and, at fine 128, the bands
* that may hold N_t as the last point where h was read predicts (every band
* where no point did; the rest of the bands where the pair about N_t was
* missed). Hold, at each point M and each header picked: fine 8 of every
* band picked with it, upwards, then fine 247, downwards.
* Acquisition (rtl/sequencer.sv): N_t = c*(1 - 0.0025); the header is the
* slowest whose band 0 at fine 128 reaches N_t, the band the successive
* approximation and its neighbour give, both from the readings at A.
* Figures (%):
*   hold_margin_pct: over A and M in P and carriers c of 800 and 1000 MHz,
*     the least min(f_M(h, b, 8)/c - 1, 1 - f_M(h, b, 247)/(0.995 c)) at the
*     header and band picked at A; < 0: the triangle (0.995c to c) leaves
*     fine 8..247 at M. Where no header reaches N_t at A it is -100 plus the
*     shortfall of header 3 in %;
*   hold_margin_800_pct, hold_margin_1000_pct: the same for one carrier.
* Echo lines "acq" and "hold" list every pick and margin.
.param vdd=1.8
.param wire=0.25
.option method=trap bypass=0 vntol=1e-4 abstol=1e-10
Vdd vdd 0 {vdd}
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
Cload out 0 45f
* stop detect preset running: a free start can fail the operating point
.ic v(xdut.n1)=0 v(xdut.vv)={0.75*vdd} v(xdut.run)={vdd} v(xdut.stp)=0
.control
set num_threads=1
* points: temperature (C) and supply (V)
let pt = vector(5)
let pv = vector(5)
let pt[0] = -40
let pv[0] = 1.71
let pt[1] = -40
let pv[1] = 1.89
let pt[2] = 125
let pv[2] = 1.71
let pt[3] = 125
let pv[3] = 1.89
let pt[4] = 27
let pv[4] = 1.8
* carriers and targets (MHz)
let cr = vector(2)
let cr[0] = 800
let cr[1] = 1000
let nt = 0.9975*cr
* readings (MHz) at point*64 + header*16 + band; -1 not read
let fq = vector(320)*0 - 1
let f8 = vector(320)*0 - 1
let f247 = vector(320)*0 - 1
* picks at point*2 + carrier; header -1 where none reaches N_t
let hsel = vector(10)*0 - 1
let bsel = vector(10)*0 - 1
let sfl = vector(10)*0
let need = vector(64)*0
let hneed = vector(4)*0
* band slope kh: f(b) about f(0)/(1 + kh b)
let kh = vector(4)*0 + 0.036
let khf = vector(4)*0
let want = vector(16)*0
let tb = vector(16)*0
* one run's slots: band, fine, estimate (Hz), start (s), reading (MHz)
let sb = vector(32)*0
let sf = vector(32)*0
let fe = vector(32)*0
let ts = vector(33)*0
let fr = vector(32)*0
let sok = vector(32)*0
let fo = vector(32)*0
let sn = vector(32)*0
* settling and reading windows
let tsl = 300e-9
let nset = 8
let nstep = 40
let nwa = 16
let nwh = 20
let nw = 20
let gtol = 0.01
* scalars
let ph = 1
let pa = 0
let hh = 0
let cp = -1
let vd = 1.8
let vh = 0.9
let tp = 27
let ns = 0
let si = 0
let k = 0
let kk = 0
let k1 = 0
let k2 = 0
let b = 0
let h = 0
let a = 0
let c = 0
let m = 0
let q = 0
let o = 0
let p = 0
let v0 = 0
let pk = 0
let cd = 0
let np = 0
let tries = 0
let good = 0
let nbad = 0
let tsj = 0
let tst = 0
let t0 = 0
let t1 = 0
let fx = 0
let fy = 0
let gdev = 0
let gmax = 0
let nrun = 0
let hs = 0
let hn = 0
let nbd = 0
let bt = 0
let sbit = 0
let bs = 0
let nb = 0
let mg = 0
let r1 = 0
let r2 = 0
let r3 = 0
let mr = 0
let wa = -1
let wm = -1
let wc = -1
let pw = vector(4)
let prv = -1
let f0p = 0
let unc = 0
let fdu = 0
let fill = 0
let nfill = 0
let nbs = 0
let tns = 0
let gok = 0
while ph < 3
  * ---- the point's temperature and supply
  if abs(pa - cp) > 0.5
    let vd = pv[pa]
    let tp = pt[pa]
    alterparam vdd = $&vd
    reset
    save out
    option temp = $&tp
    let vh = vd/2
    let cp = pa
  end
  * ---- slots and their estimates
  let ns = 0
  let nw = nwh
  if ph = 1
    let nw = nwa
  end
  if ph = 1
    * acquisition: band 0, bands near N_t
    let want = want*0
    let want[0] = 1
    * last point read at this header
    let prv = -1
    let p = 0
    while p < pa
      if fq[p*64 + hh*16] > 0
        let prv = p
      end
      let p = p + 1
    end
    let fx = 0
    if hh > 0
      let fx = fq[pa*64 + (hh-1)*16]
    end
    if (prv < 0) | (fill = 1)
      let want = want*0 + 1
      let f0p = fq[pa*64 + hh*16]
      let fdu = 0.98
      if f0p < 0
        let f0p = 1.25*fx
        if hh = 0
          let f0p = 800
        end
      end
    else
      * band 0 predicted, its spread, slot estimate
      let f0p = fq[prv*64]
      let unc = 0.14
      let fdu = 0.94
      if hh > 0
        let f0p = fq[prv*64 + hh*16]*fq[pa*64]/fq[prv*64]
        let unc = 0.06
        let fdu = 0.98
      end
      let c = 0
      while c < 2
        * bands that may pair about N_t
        if (f0p*(1 + unc) >= nt[c]) & (fx < nt[c])
          let b = 1
          while b < 16
            if (f0p*(1 + unc) >= nt[c]*(1 + kh[hh]*(b - 1))) & (f0p*(1 - unc) < nt[c]*(1 + kh[hh]*(b + 1)))
              let want[b] = 1
            end
            let b = b + 1
          end
        end
        let c = c + 1
      end
    end
    let b = 0
    while b < 16
      if (want[b] = 1) & (fq[pa*64 + hh*16 + b] < 0)
        let sb[ns] = b
        let sf[ns] = 128
        let fe[ns] = 1e6*fdu*f0p/(1 + kh[hh]*b)
        let ns = ns + 1
      end
      let b = b + 1
    end
  else
    * hold: fine 8 up, then fine 247 down
    let b = 0
    while b < 32
      let bt = b
      let cd = 8
      if b > 15
        let bt = 31 - b
        let cd = 247
      end
      if need[hh*16 + bt] = 1
        let sb[ns] = bt
        let sf[ns] = cd
        * estimate from fine 128
        let fx = 1.02*fq[pa*64 + hh*16 + bt]
        if fx < 0
          let p = 0
          while p < 5
            if (fx < 0) & (fq[p*64 + hh*16 + bt] > 0)
              let fx = fq[p*64 + hh*16 + bt]*fq[pa*64]/fq[p*64]
            end
            let p = p + 1
          end
        end
        let fe[ns] = 1e6*fx
        if cd = 247
          let fe[ns] = 0.93e6*fx
        end
        let ns = ns + 1
      end
      let b = b + 1
    end
  end
  * ---- run, again if a slot overran
  let tsj = tsl
  let tries = 0
  let good = 0
  while (good = 0) & (tries < 3)
    * schedule
    let ts[0] = 0
    let ts[1] = tsj + (nw + 3)/(0.94*fe[0])
    let si = 1
    while si < ns
      let sn[si] = nset
      if (abs(sb[si] - sb[si-1]) > 1) | (abs(sf[si] - sf[si-1]) > 0)
        let sn[si] = nstep
      end
      let ts[si+1] = ts[si] + (sn[si] + nw + 2)/(0.94*fe[si])
      let si = si + 1
    end
    let tst = ts[ns]
    * header pins
    let v0 = vd*(hh - 2*floor(hh/2))
    alter vh0 dc = v0
    let v0 = vd*floor(hh/2)
    alter vh1 dc = v0
    * band and fine pins, a step a slot
    let np = 4*ns
    let k = 0
    while k < 12
      let pw = vector(np)
      let pk = 2^k
      if k > 3
        let pk = 2^(k - 4)
      end
      let si = 0
      while si < ns
        let cd = sb[si]
        if k > 3
          let cd = sf[si]
        end
        let v0 = vd*(floor(cd/pk) - 2*floor(cd/(2*pk)))
        if si = 0
          let pw[0] = 0
          let pw[1] = v0
        else
          let pw[4*si-2] = ts[si]
          let pw[4*si] = ts[si] + 50e-12
          let pw[4*si+1] = v0
        end
        if si < ns - 1
          let pw[4*si+3] = v0
        else
          let pw[4*si+2] = tst
          let pw[4*si+3] = v0
        end
        let si = si + 1
      end
      let v0 = pw[1]
      if k < 4
        alter vb$&k dc = v0
        alter vb$&k pwl = pw
      else
        let kk = k - 4
        alter vf$&kk dc = v0
        alter vf$&kk pwl = pw
      end
      let k = k + 1
    end
    tran 1p $&tst 0 15p
    * readings: each inside its slot
    let nbad = 0
    let si = 0
    while si < ns
      let sok[si] = 0
      let t0 = ts[si]
      let k1 = sn[si] + 1
      if si = 0
        let t0 = tsj
        let k1 = 2
      end
      let k2 = k1 + nw
      let t1 = ts[si+1]
      let ra = -1
      let rb = -1
      meas tran ra when v(out)=$&vh rise=$&k1 td=$&t0
      meas tran rb when v(out)=$&vh rise=$&k2 td=$&t0
      if (ra > 0) & (rb > ra) & (rb < t1)
        let fr[si] = nw/(rb - ra)/1e6
        let sok[si] = 1
      else
        let nbad = nbad + 1
        * one period, for the next try
        let ra = -1
        let rb = -1
        meas tran ra when v(out)=$&vh rise=3 td=$&t0
        meas tran rb when v(out)=$&vh rise=4 td=$&t0
        let fo[si] = 0
        if (ra > 0) & (rb > ra)
          let fo[si] = 1/(rb - ra)
        end
      end
      let si = si + 1
    end
    * first slot 30 edges earlier
    let gdev = 0
    if sok[0] = 1
      let t0 = tsj - 30/(1e6*fr[0])
      let k2 = 2 + nw
      let ra = -1
      let rb = -1
      meas tran ra when v(out)=$&vh rise=2 td=$&t0
      meas tran rb when v(out)=$&vh rise=$&k2 td=$&t0
      let gdev = 1
      if (ra > 0) & (rb > ra)
        let gdev = abs(nw/(rb - ra)/1e6/fr[0] - 1)
      end
    end
    destroy all
    if (nbad = 0) & (gdev <= gtol)
      let good = 1
    else
      * estimates for the next try
      let si = 0
      while si < ns
        if sok[si] = 1
          let fe[si] = 1e6*fr[si]
        else
          let fe[si] = 0.5*fe[si]
          if fo[si] > 0
            let fe[si] = fo[si]
          end
        end
        let si = si + 1
      end
      if gdev > gtol
        let tsj = 2*tsj
      end
      echo "dco_hold bench: run again at point $&pa header $&hh ($&nbad slots unread or overran, settling $&gdev)"
    end
    let tries = tries + 1
  end
  if good = 0
    echo "dco_hold bench: no settled oscillation at point $&pa header $&hh ($&nbad slots unread, settling $&gdev)"
    quit 1
  end
  if gdev > gmax
    let gmax = gdev
  end
  let nrun = nrun + 1
  let tns = floor(1e9*tst + 0.5)
  let fx = floor(1e5*gdev + 0.5)/1e3
  echo "run $&nrun: point $&pa, header $&hh, $&ns slots to $&tns ns, attempts $&tries, first slot moved $&fx % over 30 edges"
  * ---- store
  let si = 0
  while si < ns
    let k = pa*64 + hh*16 + sb[si]
    if ph = 1
      let fq[k] = fr[si]
    else
      if sf[si] = 8
        let f8[k] = fr[si]
      else
        let f247[k] = fr[si]
      end
    end
    let si = si + 1
  end
  if (ph = 1) & (khf[hh] = 0) & (fq[pa*64 + hh*16 + 15] > 0)
    let kh[hh] = (fq[pa*64 + hh*16]/fq[pa*64 + hh*16 + 15] - 1)/15
    let khf[hh] = 1
  end
  * ---- next run
  if ph = 1
    * pair about N_t missed: read the rest
    let nfill = 0
    let fx = 0
    if hh > 0
      let fx = fq[pa*64 + (hh-1)*16]
    end
    let c = 0
    while c < 2
      if (fq[pa*64 + hh*16] >= nt[c]) & (fx < nt[c])
        let nbs = 0
        let b = 0
        while b < 16
          if fq[pa*64 + hh*16 + b] >= nt[c]
            let nbs = b
          end
          let b = b + 1
        end
        if nbs < 15
          if fq[pa*64 + hh*16 + nbs + 1] < 0
            let nfill = 1
          end
        end
      end
      let c = c + 1
    end
    let fill = nfill
    if fill = 0
      if (fq[pa*64 + hh*16] >= nt[1]) | (hh = 3)
        let pa = pa + 1
        let hh = 0
      else
        let hh = hh + 1
      end
    end
  end
  if (ph = 1) & (pa = 5)
    * picks at each point and carrier
    let a = 0
    while a < 5
      let c = 0
      while c < 2
        let q = a*2 + c
        * header: the slowest whose band 0 reaches N_t
        let hs = -1
        let h = 3
        while h >= 0
          if fq[a*64 + h*16] >= nt[c]
            let hs = h
          end
          let h = h - 1
        end
        if hs < 0
          let sfl[q] = 100*(fq[a*64 + 48]/nt[c] - 1)
          let r1 = cr[c]
          echo "dco_hold bench: no header reaches N_t for $&r1 MHz at point $&a"
        else
          * unread bands by monotony
          let o = a*64 + hs*16
          let nbs = 0
          let b = 0
          while b < 16
            if fq[o + b] >= nt[c]
              let nbs = b
            end
            let b = b + 1
          end
          let b = 0
          while b < 16
            let tb[b] = fq[o + b]
            if (fq[o + b] < 0) & (b < nbs)
              let tb[b] = 1e9
            end
            if (fq[o + b] < 0) & (b > nbs)
              let tb[b] = 0
            end
            let b = b + 1
          end
          * band: successive approximation, neighbour
          let nbd = tb[0]
          let bt = 8
          let sbit = 8
          let bs = -1
          while bs < 0
            let fx = tb[bt]
            let gok = 0
            if fx >= nt[c]
              let gok = 1
              let nbd = fx
            end
            let nb = bt
            if gok = 0
              let nb = bt - sbit
            end
            if sbit = 1
              if gok = 0
                let bs = nb + 1
                if nt[c] - fx >= nbd - nt[c]
                  let bs = nb
                end
              else
                let bs = 15
                if nb < 15
                  let fy = tb[nb + 1]
                  let bs = nb + 1
                  if nt[c] - fy >= nbd - nt[c]
                    let bs = nb
                  end
                end
              end
            else
              let sbit = sbit/2
              let bt = nb + sbit
            end
          end
          let hsel[q] = hs
          let bsel[q] = bs
          let need[hs*16 + bs] = 1
          let hneed[hs] = 1
        end
        let c = c + 1
      end
      let a = a + 1
    end
    let ph = 2
    let pa = 0
    let hh = -1
  end
  if ph = 2
    * next header in use
    let hn = -1
    while (hn < 0) & (pa < 5)
      let h = 3
      while h > hh
        if hneed[h] = 1
          let hn = h
        end
        let h = h - 1
      end
      if hn < 0
        let pa = pa + 1
        let hh = -1
      end
    end
    let hh = hn
    if pa = 5
      let ph = 3
    end
  end
end
* ---- margins
let hold_margin_pct = 1e3
let hold_margin_800_pct = 1e3
let hold_margin_1000_pct = 1e3
echo "acq: point A (C, V), carrier (MHz), header h, band b, f(h, 0, 128) and f(h, b, 128) at A (MHz)"
echo "hold: point A, carrier, h, b, point M (C, V), f8 and f247 at M (MHz), margin (%)"
let a = 0
while a < 5
  let c = 0
  while c < 2
    let q = a*2 + c
    let hs = hsel[q]
    let bs = bsel[q]
    let r1 = pt[a]
    let r2 = pv[a]
    let r3 = cr[c]
    if hs < 0
      let mg = -100 + sfl[q]
      let fx = sfl[q]
      echo "acq A $&a ($&r1 C, $&r2 V) c $&r3 h none, shortfall $&fx %"
      let m = -1
      if mg < hold_margin_pct
        let hold_margin_pct = mg
        let wa = a
        let wm = m
        let wc = c
      end
      if (c = 0) & (mg < hold_margin_800_pct)
        let hold_margin_800_pct = mg
      end
      if (c = 1) & (mg < hold_margin_1000_pct)
        let hold_margin_1000_pct = mg
      end
    else
      let k = hs*16 + bs
      let fx = fq[a*64 + hs*16]
      let fy = fq[a*64 + k]
      echo "acq A $&a ($&r1 C, $&r2 V) c $&r3 h $&hs b $&bs f0 $&fx fb $&fy"
      let m = 0
      while m < 5
        let fx = f8[m*64 + k]
        let fy = f247[m*64 + k]
        if (fx < 0) | (fy < 0)
          echo "dco_hold bench: a hold reading is missing"
          quit 1
        end
        let mg = fx/cr[c] - 1
        if 1 - fy/(0.995*cr[c]) < mg
          let mg = 1 - fy/(0.995*cr[c])
        end
        let mg = 100*mg
        let r1 = pt[m]
        let r2 = pv[m]
        let mr = floor(1e3*mg + 0.5)/1e3
        let r3 = cr[c]
        echo "hold A $&a c $&r3 h $&hs b $&bs M $&m ($&r1 C, $&r2 V) f8 $&fx f247 $&fy margin $&mr"
        if mg < hold_margin_pct
          let hold_margin_pct = mg
          let wa = a
          let wm = m
          let wc = c
        end
        if (c = 0) & (mg < hold_margin_800_pct)
          let hold_margin_800_pct = mg
        end
        if (c = 1) & (mg < hold_margin_1000_pct)
          let hold_margin_1000_pct = mg
        end
        let m = m + 1
      end
    end
    let c = c + 1
  end
  let a = a + 1
end
let r3 = cr[wc]
echo "worst: A $&wa, M $&wm, carrier $&r3 MHz; $&nrun runs, settling within $&gmax over 30 edges"
print hold_margin_pct
print hold_margin_800_pct
print hold_margin_1000_pct
.endc
.end
