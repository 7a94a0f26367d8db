Olispan divider bench: counts over the DCO's acquisition range (F6), write timing, power
* Schematic figures.  Cells: divider (spice/divider.spice), and dco and bias
* (spice/dco.spice, spice/bias.spice), which set the frequencies judged.
*
* Why (Olispan design review, "Review of the first landing", F6; Olispan
* architecture, section Analog blocks, divider row): the divider must count
* right from 0.8 x the lowest to 1.2 x the highest frequency that the codes
* acquisition may visit give at the corner, and at ff, 1.89 V, 125 C at the
* low end (leakage of the TSPC dynamic nodes).
*
* Part 1, the DCO in this run (its out loaded by 50 fF, as in the DCO bench;
* codes from DC levels through 1 kohm; ring kicked by .ic on xdco.n1;
* frequency from out's rising edges 4 to 10 after 150 ns: from the operating
* point the ring's virtual supply vv needs ~140 ns to reach its running level
* at header codes 1-3, and readings 10 ns after the kick were up to 40% off
* at fast; note loop-fit-header-start).
* The lead's rule for the codes acquisition visits: for a target f, header
* h(f) = the slowest header code whose band 0 at mid fine (fine 0x80) reaches
* f; acquisition visits headers 0..h(1000 MHz), so
*   f_hi = DCO at (h(1000 MHz), band 0, fine 0)   (highest visited)
*   f_lo = DCO at (header 0, band 15, fine 255)   (lowest visited)
* Both wire-load estimates of the DCO bench are run (wire = 0.25 and 1.2
* C_min a node, the bracket of the extracted ring): f_hi is the higher of
* the two, f_lo the lower.  If no header reaches 1000 MHz, h = 3 (all
* headers visited) and hdr_top prints 4 to say so.  f_lo is measured again
* with the temperature alone changed to 125 C (f_lo_hot).
*
* Part 2, the divider (the DCO stopped: en low):
*   in:   a clock from a PULSE (60 ps edges) through 100 ohm into a
*         copy of the DCO's two-stage output buffer (n 6/p 10 um, then
*         n 20/p 38 um; ~40-50 ps edges), loaded by the divider and 45 fF
*         (the DCO out's other loads: TDC chain, retime clock, outbuf,
*         wire), so the divider sees the DCO's edge and source impedance.
*   out:  loaded by the logic's clock input, a kit sky130_fd_sc_hd__buf_2
*         (its own output into 5 fF).
*   mod:  the logic's modulus register, modelled by an XSPICE d_state
*         (benches/divider_seq.txt: 30 words holding every M = 8..31, both
*         15/16 crossings and mod4 turning on after short counts) clocked by
*         out through an adc_bridge; it steps to the next word on every out
*         rising edge, after a clock-to-output delay tw; each bit then goes
*         through a dac_bridge (50 ps edges) and a kit sky130_fd_sc_hd__buf_2
*         to the divider's mod pin, as in the chip.
* Runs (one transient each, 680 input periods: start-up + 34 counts):
*   hi:  1.2 f_hi, late write tw = 1.5 ns (the logic's latest write; the
*        word reaches the pins ~1.65 ns after out rises): the setup side.
*   he:  1.2 f_hi, early write tw = 1 ps (word at the pins ~0.1 ns after
*        out rises): the hold side.
*   mi:  sqrt(0.8 f_lo x 1.2 f_hi), late write: the middle of the sweep.
*   lo:  0.8 f_lo, early write: the hold side at the slow clock, and long
*        idle dynamic nodes.
*   ho:  0.8 f_lo_hot at 125 C (the corner's process and supply, the
*        temperature alone changed; at the fast corner this is ff, 1.89 V,
*        125 C), early write: leakage at the low end.
*   pw:  1 GHz, hold = 1 (the sequencer parks at M = 20): average current
*        of the divider's own supply -> power_mw; the charge that the in pin
*        draws on a rising edge -> cin_ff.
* The deck prints the DCO figures and in's edges (hi run); it writes the
* frequencies it aimed at to divider_targets.txt.  benches/divider_count.py
* (post) reads the hi, he, mi, lo and ho waveforms, counts input rising
* edges between successive out rising edges and compares each count with
* the word on the mod pins at the out edge that starts it (the word written
* after out edge k sets count k+1 -> k+2, see the divider's header); the
* first 3 counts after start-up are not judged; it checks that every word
* 8..31 was judged in every run and that each run's measured input
* frequency is its target.
.param vdd=1.8
.param fin=1.35e9
.param tw=1.5e-9
.param hold=0
.param den=1
.param hdr=0 band=15 fine=255 wire=0.25
.csparam vddc={vdd}
.option method=trap
.option bypass=1

* supplies: the divider's own (its power), the DCO's, the bench's
Vdd vdd 0 {vdd}
Vdo vdo 0 {vdd}
Vdl vdl 0 {vdd}

* thermometer (bench probe, not part of the IP): prints each run's temperature
Btmp tsn 0 V={temper}
Rtmp tsn 0 1k

* ---------------- part 1: the DCO and its bias -------------------------
Ven pen 0 {den*vdd}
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
Xbias en vbp vdo 0 bias
Xdco vbp h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 dout vdo 0 dco wire={wire}
Cdout dout 0 50f
* stop detect preset running: a free start can fail the operating point (note loop-op-stop-detect)
.ic v(xdco.n1)=0 v(xdco.run)={vdd} v(xdco.stp)=0

* ---------------- part 2: the divider ----------------------------------
* the clock: PULSE through 100 ohm into a copy of the DCO's output buffer
Vin src 0 PULSE(0 {vdd} 0.5n 60p 60p {0.5/fin-60p} {1/fin})
Rin src g1 100
XMd1n o1 g1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the DCO's out stage 1
XMd1p o1 g1 vdl vdl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the DCO's out stage 1
XMd2n in o1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the DCO's out stage 2
XMd2p in o1 vdl vdl sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ as the DCO's out stage 2
Co1 o1 0 2f
Cin in 0 45f

* device under test
Vpin in pin 0 $ ammeter: the charge the divider's in pin draws
Xdut pin mod0 mod1 mod2 mod3 mod4 out vdd 0 divider

* next stage: the logic's clock buffer (kit cell) and its load
Xld out 0 0 vdl vdl ldo sky130_fd_sc_hd__buf_2
Cld ldo 0 5f

* the logic's modulus register: d_state clocked by out, then kit buffers
Vh hs 0 {hold*vdd}
Aadc [out hs] [dout_d dhold] adcb
.model adcb adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
Aseq [dhold] dout_d dnorst [q0 q1 q2 q3 q4] seqm
.model seqm d_state(clk_delay={tw} reset_delay=1p state_file="$ROOT/benches/divider_seq.txt" reset_state=0)
Arst dnorst pdn
.model pdn d_pulldown
Adac [q0 q1 q2 q3 q4] [m0s m1s m2s m3s m4s] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Xb0 m0s 0 0 vdl vdl mod0 sky130_fd_sc_hd__buf_2
Xb1 m1s 0 0 vdl vdl mod1 sky130_fd_sc_hd__buf_2
Xb2 m2s 0 0 vdl vdl mod2 sky130_fd_sc_hd__buf_2
Xb3 m3s 0 0 vdl vdl mod3 sky130_fd_sc_hd__buf_2
Xb4 m4s 0 0 vdl vdl mod4 sky130_fd_sc_hd__buf_2

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
let vd = vddc
let vh = vd/2
let nfail = 0
* ================= part 1: DCO frequencies ============================
* jobs for each wire load: stage 0 probes (h, 0, 0x80) for h = 0, 1, ...
* until it reaches 1000 MHz; stage 1 reads (h, 0, 0); stage 2 (0, 15, 255);
* stage 3 (0, 15, 255) at 125 C.
let wl = vector(2)
let wl[0] = 0.25
let wl[1] = 1.2
let fhw = vector(2)
let flw = vector(2)
let fhotw = vector(2)
let htop = 0*vector(2)
let hnr = 0*vector(2)
let st = 0
let iw = 0
let stage = 0
let h = 0
let hc = 0
let bc = 0
let fc = 0
let wc = 0
let fm = 0
let tst = 0
let tries = 0
let ok = 0
let ta = 0
let tb = 0
let tc = 0
let thot = 0
let t_hot_c = -300
while iw < 2
  let wc = wl[iw]
  if stage = 0
    let hc = h
    let bc = 0
    let fc = 128
  end
  if stage = 1
    let hc = htop[iw]
    let bc = 0
    let fc = 0
  end
  if stage >= 2
    let hc = 0
    let bc = 15
    let fc = 255
  end
  alterparam den=1
  alterparam hdr=$&hc
  alterparam band=$&bc
  alterparam fine=$&fc
  alterparam wire=$&wc
  reset
  if stage = 3
    option temp=125
  end
  let tst = 150e-9 + 12/450e6
  let ok = 0
  let tries = 0
  while (ok = 0) & (tries < 3)
    * 50 steps a 1 GHz cycle, enough for frequency (Olispan architecture, "Benches and sign-off")
    tran 10p $&tst 0 20p
    let ta = -1
    let tb = -1
    meas tran ta when v(dout)=$&vh rise=4 td=150n
    meas tran tb when v(dout)=$&vh rise=10 td=150n
    if (ta > 0) & (tb > ta)
      let ok = 1
    else
      let tst = tst*2
    end
    let tries = tries + 1
  end
  if ok = 0
    echo "divider bench: the DCO did not oscillate at header $&hc band $&bc fine $&fc wire $&wc"
    quit 1
  end
  let fm = 6/(tb-ta)
  let tc = v(tsn)[0]
  echo "dco at header $&hc band $&bc fine $&fc wire $&wc, $&tc C: $&fm Hz"
  let st = stage
  if st = 3
    let fhotw[iw] = fm
    let thot = tc
    let iw = iw + 1
    let stage = 0
    let h = 0
  end
  if st = 2
    let flw[iw] = fm
    let stage = 3
  end
  if st = 1
    let fhw[iw] = fm
    let stage = 2
  end
  if st = 0
    if fm >= 1e9
      let htop[iw] = h
      let stage = 1
    else
      if h >= 3
        let htop[iw] = 3
        let hnr[iw] = 1
        let stage = 1
      else
        let h = h + 1
      end
    end
  end
  destroy all
end
let f_hi = fhw[0]
if fhw[1] > f_hi
  let f_hi = fhw[1]
end
let f_lo = flw[0]
if flw[1] < f_lo
  let f_lo = flw[1]
end
let f_lo_hot = fhotw[0]
if fhotw[1] < f_lo_hot
  let f_lo_hot = fhotw[1]
end
* ================= part 2: the divider runs ===========================
let fh = 1.2*f_hi
let fl = 0.8*f_lo
let fhot = 0.8*f_lo_hot
let fmid = sqrt(fh*fl)
echo "$&fh $&fmid $&fl $&fhot" > divider_targets.txt
let nper = 680
let ff = 0
let tmx = 0
let tst = 0
let ir = 0
let twr = 0
let tra = 0
let trb = 0
let tfa = 0
let tfb = 0
let in_rise_ps = 0
let in_fall_ps = 0
let v1 = 0.1*vd
let v9 = 0.9*vd
* runs 0..4: hi, he, mi, lo, ho
while ir < 5
  if ir < 2
    let ff = fh
  end
  if ir = 2
    let ff = fmid
  end
  if ir = 3
    let ff = fl
  end
  if ir = 4
    let ff = fhot
  end
  let twr = 1e-12
  if (ir = 0) | (ir = 2)
    let twr = 1.5e-9
  end
  alterparam den=0
  alterparam hdr=0
  alterparam band=15
  alterparam fine=255
  alterparam wire=0.25
  alterparam fin=$&ff
  alterparam tw=$&twr
  alterparam hold=0
  reset
  if ir = 4
    option temp=125
  end
  let tmx = 0.02/ff
  let tst = 0.5e-9 + nper/ff
  tran $&tmx $&tst 0 $&tmx
  let tc = v(tsn)[0]
  if ir = 0
    wrdata divider_hi.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
    let tra = -1
    let trb = -1
    let tfa = -1
    let tfb = -1
    * each edge's 10% and 90% crossings as a pair (the 90% one the first
    * after the 10% one on a rise, and the reverse on a fall): counting
    * both from t = 0 paired them wrongly at fast, where in's start from
    * the operating point crosses 10% once alone
    meas tran tra when v(in)=$&v1 rise=20 td=5n
    meas tran tfa when v(in)=$&v9 fall=20 td=5n
    if (tra > 0) & (tfa > 0)
      meas tran trb when v(in)=$&v9 rise=1 td=$&tra
      meas tran tfb when v(in)=$&v1 fall=1 td=$&tfa
    end
    if (tra > 0) & (trb > tra) & (tfa > 0) & (tfb > tfa)
      let in_rise_ps = (trb-tra)*1e12
      let in_fall_ps = (tfb-tfa)*1e12
    else
      echo "divider bench: in's edges not measured"
      let nfail = nfail + 1
    end
  end
  if ir = 1
    wrdata divider_he.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
  end
  if ir = 2
    wrdata divider_mi.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
  end
  if ir = 3
    wrdata divider_lo.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
  end
  if ir = 4
    wrdata divider_ho.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
    let t_hot_c = tc
  end
  echo "divider run $&ir at $&ff Hz, write delay $&twr s, $&tc C"
  destroy all
  let ir = ir + 1
end
* ---- pw: 1 GHz, M = 20 held
alterparam den=0
alterparam fin=1e9
alterparam tw=1.5e-9
alterparam hold=1
reset
tran 20p 150n 0 20p
let t3 = -1
let t5 = -1
let ivdd = 0
let qin = 0
meas tran t3 when v(out)=0.9 rise=3
meas tran t5 when v(out)=0.9 rise=5
let power_mw = -1
let cin_ff = -1
if (t3 > 0) & (t5 > t3)
  meas tran ivdd avg i(Vdd) from=t3 to=t5
  meas tran qin integ i(Vpin) from=100.5n to=101n
  if ivdd < 0
    let power_mw = -ivdd*vd*1e3
  end
  if qin > 0
    let cin_ff = qin/vd*1e15
  end
end
if (power_mw < 0) | (cin_ff < 0)
  echo "divider bench: power or in's charge not measured"
  let nfail = nfail + 1
end
* ---- figures
if nfail > 0
  quit 1
end
let f_hi_mhz = f_hi/1e6
let f_lo_mhz = f_lo/1e6
let f_lo_hot_mhz = f_lo_hot/1e6
let f_hi_w025_mhz = fhw[0]/1e6
let f_hi_w12_mhz = fhw[1]/1e6
let f_lo_w025_mhz = flw[0]/1e6
let f_lo_w12_mhz = flw[1]/1e6
let hdr_top_w025 = htop[0] + hnr[0]
let hdr_top_w12 = htop[1] + hnr[1]
echo "f_hi_mhz = $&f_hi_mhz"
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_lo_hot_mhz = $&f_lo_hot_mhz"
echo "f_hi_w025_mhz = $&f_hi_w025_mhz"
echo "f_hi_w12_mhz = $&f_hi_w12_mhz"
echo "f_lo_w025_mhz = $&f_lo_w025_mhz"
echo "f_lo_w12_mhz = $&f_lo_w12_mhz"
echo "hdr_top_w025 = $&hdr_top_w025"
echo "hdr_top_w12 = $&hdr_top_w12"
echo "t_hot_c = $&t_hot_c"
echo "in_rise_ps = $&in_rise_ps"
echo "in_fall_ps = $&in_fall_ps"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
.endc
.end
