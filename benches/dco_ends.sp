Olispan DCO end codes: range and header choice
* Cells dco and bias, transistors; the short bench of the project's crossing
* rows (slow and fast, each at -40 and 125 C).
* Drive and load as benches/dco.sp: codes from DC levels through 1 kohm,
* out into 45 fF, en high from t = 0, the ring kicked by .ic with vv near its
* running level; frequency from out's rising edges 40 to 50; no device
* bypass (it moves a code's frequency by up to ~3%).
* Runs, at wire 0.25 and then 1.2 C_min a node: every header code h at
* (band 0, fine 128), (band 0, fine 0) and (band 15, fine 255).
* Header rule (the sequencer's): h(f) is the slowest header whose band 0 at
* fine 128 reaches 1.02 f; -1 where none does.
* Figures (MHz; _w12 at wire 1.2):
*   f_low_mhz, f_high_mhz: f(0, 15, 255) and f(3, 0, 0);
*   hdr_1000, hdr_796: h(1000), h(796);
*   cover_mhz: over every target t from 796 to 1000 MHz by 2, the least
*     distance of t inside its pick's codes, min(f(h, 0, 0) - t,
*     t - f(h, 15, 255)) at h = h(t); > 0: every target lies in the bands of
*     the header the rule picks. Where no header reaches 1.02 t it is the
*     shortfall f(3, 0, 128) - 1.02 t (negative).
.param vdd=1.8
.param hdr=0 band=0 fine=128 wire=0.25
.csparam vddc={vdd}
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
* stop detect preset running: a free start can fail the operating point (note loop-op-stop-detect)
.ic v(xdut.n1)=0 v(xdut.vv)={0.75*vdd} v(xdut.run)={vdd} v(xdut.stp)=0
.control
set num_threads=1
let vd = vddc
let vh = vd/2
* f[w*12 + h*3 + c]: c = 0 (band 0, fine 128), 1 (band 0, fine 0), 2 (band 15, fine 255)
let f = vector(24)
let nfail = 0
let fest = 500e6
let j = 0
while j < 24
  let w = floor(j/12)
  let h = floor(j/3) - 4*w
  let c = j - 3*floor(j/3)
  if j = 12
    alterparam wire = 1.2
    reset
    let fest = 300e6
  end
  let v0 = vd*(h-2*floor(h/2))
  let v1 = vd*floor(h/2)
  alter vh0 dc = v0
  alter vh1 dc = v1
  let v0 = vd*c*(c-1)/2
  alter vb0 dc = v0
  alter vb1 dc = v0
  alter vb2 dc = v0
  alter vb3 dc = v0
  let v0 = vd*c*(c-1)/2
  alter vf0 dc = v0
  alter vf1 dc = v0
  alter vf2 dc = v0
  alter vf3 dc = v0
  alter vf4 dc = v0
  alter vf5 dc = v0
  alter vf6 dc = v0
  let v0 = vd*(1 - c*(2-c))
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
  if ok = 1
    let f[j] = 10/(tb-ta)/1e6
    let fest = 0.8*f[j]*1e6
    if c = 1
      let fest = 0.55*f[j]*1e6
    end
  else
    let nfail = nfail + 1
  end
  destroy all
  let j = j + 1
end
if nfail > 0
  echo "dco_ends bench: $&nfail runs did not oscillate"
  quit 1
end
* ---- figures, wire 0.25 (w = 0) and 1.2 (w = 1)
* cover: over targets 796..1000 MHz by 2, the least of
* min(f(h, 0, 0) - t, t - f(h, 15, 255)) at h = h(t); where no header reaches
* 1.02 t it is f(3, 0, 128) - 1.02 t
let w = 0
while w < 2
  let o = 12*w
  let cvm = 1e4
  let tgt = 796
  while tgt <= 1000
    let hp = -1
    let h = 3
    while h >= 0
      if f[o + 3*h] >= 1.02*tgt
        let hp = h
      end
      let h = h - 1
    end
    if hp >= 0
      let cv = f[o + 3*hp + 1] - tgt
      if tgt - f[o + 3*hp + 2] < cv
        let cv = tgt - f[o + 3*hp + 2]
      end
    else
      let cv = f[o + 9] - 1.02*tgt
    end
    if cv < cvm
      let cvm = cv
    end
    if tgt = 796
      let h796 = hp
    end
    if tgt = 1000
      let h1000 = hp
    end
    let tgt = tgt + 2
  end
  if w = 0
    let f_low_mhz = f[2]
    let f_high_mhz = f[10]
    let hdr_1000 = h1000
    let hdr_796 = h796
    let cover_mhz = cvm
  else
    let f_low_w12_mhz = f[14]
    let f_high_w12_mhz = f[22]
    let hdr_1000_w12 = h1000
    let hdr_796_w12 = h796
    let cover_w12_mhz = cvm
  end
  let w = w + 1
end
print f_low_mhz
print f_high_mhz
print hdr_1000
print hdr_796
print cover_mhz
print f_low_w12_mhz
print f_high_w12_mhz
print hdr_1000_w12
print hdr_796_w12
print cover_w12_mhz
echo "table: f[w*12 + h*3 + c], w = wire 0.25 / 1.2, c = (band 0, fine 128), (band 0, fine 0), (band 15, fine 255), MHz"
print f
.endc
.end
