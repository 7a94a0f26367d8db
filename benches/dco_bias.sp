Olispan DCO bias ripple
* Cells bias, dco, outbuf, transistors, wire 0.25 C_min a node.
* The bias and the DCO wired as in the analog top: out (dco) into outbuf with
* the SoC's 200 fF, the divider's and retime's input inverters (copies of
* their cells' pin devices, each into an estimate of its fanout), the TDC's
* in pin (3.4 fF, its bench) and 15 fF of wire; en and the code pins through
* kit buffers from DC levels; the ring kicked by .ic, no device bypass,
* step ceiling 15 ps. One run a point: the corner's temperature and supply.
* Code: a probe at header 1, band 0, fine 128 read over tp1..tp2; the deck
* then moves the band pins (stop and resume) to the code the sequencer's
* rule picks for 1000 MHz (the slowest header whose band 0 reaches 1020 MHz,
* the band nearest 1000 MHz, fine 128), estimated from the probe with the
* header steps and band slope below, or starts a new run at that code where
* its header is not 1, and reads the window tw1..tw2.
* Figures over the window:
*   bias_x_pp_mv: peak-to-peak of the bias core's node x (drain of MPb, MN1);
*   bias_vbp_pp_mv: the same of vbp (the ring's own ripple included);
*   period_pp_pct: the DCO period's peak-to-peak spread about its quadratic
*     trend over the window (the code step's slow tail taken out), over its
*     mean, from out's rising edges at vdd/2;
*   f_code_mhz: the mean frequency at the picked code (echo: the code).
.param vdd=1.8
.param wire=0.25
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en_l 0 {vdd}
Vh0 hdr0_l 0 {vdd}
Vh1 hdr1_l 0 0
Vb0 band0_l 0 0
Vb1 band1_l 0 0
Vb2 band2_l 0 0
Vb3 band3_l 0 0
Vf0 fine0_l 0 0
Vf1 fine1_l 0 0
Vf2 fine2_l 0 0
Vf3 fine3_l 0 0
Vf4 fine4_l 0 0
Vf5 fine5_l 0 0
Vf6 fine6_l 0 0
Vf7 fine7_l 0 {vdd}
xb_en en_l 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xb_hdr0 hdr0_l 0 0 vddl vddl hdr0 sky130_fd_sc_hd__buf_2
xb_hdr1 hdr1_l 0 0 vddl vddl hdr1 sky130_fd_sc_hd__buf_2
xb_band0 band0_l 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xb_band1 band1_l 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xb_band2 band2_l 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xb_band3 band3_l 0 0 vddl vddl band3 sky130_fd_sc_hd__buf_2
xb_fine0 fine0_l 0 0 vddl vddl fine0 sky130_fd_sc_hd__buf_2
xb_fine1 fine1_l 0 0 vddl vddl fine1 sky130_fd_sc_hd__buf_2
xb_fine2 fine2_l 0 0 vddl vddl fine2 sky130_fd_sc_hd__buf_2
xb_fine3 fine3_l 0 0 vddl vddl fine3 sky130_fd_sc_hd__buf_2
xb_fine4 fine4_l 0 0 vddl vddl fine4 sky130_fd_sc_hd__buf_2
xb_fine5 fine5_l 0 0 vddl vddl fine5 sky130_fd_sc_hd__buf_2
xb_fine6 fine6_l 0 0 vddl vddl fine6 sky130_fd_sc_hd__buf_2
xb_fine7 fine7_l 0 0 vddl vddl fine7 sky130_fd_sc_hd__buf_2
Xbias en vbp vdd 0 bias
Xdco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco vdd 0 dco wire={wire}
* the divider's in pin and retime's clk pin (their first inverters)
XMdn ckd dco 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ divider in pin
XMdp ckd dco vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ divider in pin
Cdl ckd 0 9f $ * estimate: fanout 3
XMrn ckr dco 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ retime clk pin
XMrp ckr dco vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ retime clk pin
Crl ckr 0 20f $ * estimate: the ckb lines
Xout dco clk_out vdd 0 outbuf
Cclk clk_out 0 200f
CinTdc dco 0 3.4f $ * estimate: the TDC's in pin (its bench)
CwDco dco 0 15f $ * estimate: ~150 um of M2, as in the analog top
* stop detect preset running: a free start can fail the operating point
.ic v(xdco.n1)=0 v(xdco.vv)={0.75*vdd} v(xdco.run)={vdd} v(xdco.stp)=0
.control
set num_threads=1
option method=trap bypass=0 vntol=1e-4 abstol=1e-10
let vd = vddc
let vh = vd/2
* probe and reading windows (s)
let tp1 = 150e-9
let tp2 = 200e-9
let tw1 = 300e-9
let tw2 = 450e-9
* header steps f(h)/f(h-1) at band 0 and band slope: f(b) = f(0)/(1 + kb b)
let hs1 = 1.45
let hs2 = 1.57
let hs3 = 1.03
let kb = 0.036
save v(dco) v(xbias.x) v(vbp)
stop when time > $&tp2
tran 1p $&tw2 0 15p
let ra = -1
let rb = -1
meas tran ra when v(dco)=$&vh rise=1 td=$&tp1
meas tran rb when v(dco)=$&vh rise=31 td=$&tp1
if (ra < 0) | (rb <= ra)
  echo "dco_bias bench: the probe read no oscillation"
  quit 1
end
let fpr = 30/(rb - ra)/1e6
* band 0 of each header, from the probe at header 1
let f0 = vector(4)
let f0[1] = fpr
let f0[0] = fpr/hs1
let f0[2] = fpr*hs2
let f0[3] = fpr*hs2*hs3
let hc = 3
let h = 3
while h >= 0
  if f0[h] >= 1020
    let hc = h
  end
  let h = h - 1
end
let bc = floor((f0[hc]/1000 - 1)/kb + 0.5)
if bc < 0
  let bc = 0
end
if bc > 15
  let bc = 15
end
* kept as text: a new run makes a new plot
let fp = floor(10*fpr + 0.5)/10
set fps = "$&fp"
set hcs = "$&hc"
set bcs = "$&bc"
let v0 = vd*(hc - 2*floor(hc/2))
alter vh0 dc = $&v0
let v0 = vd*floor(hc/2)
alter vh1 dc = $&v0
let k = 0
while k < 4
  let v0 = vd*(floor(bc/2^k) - 2*floor(bc/2^(k+1)))
  alter vb$&k dc = $&v0
  let k = k + 1
end
delete all
if hc = 1
  resume
else
  * a header step leaves a slow tail: a new run at the code
  tran 1p $&tw2 0 15p
end
* periods over the window
let pv = vector(1000)*0
let np = 0
* each search starts 0.3 ns after the last edge, in the high phase: a
* search started on an edge reads it early
let t0 = -1
let ta = -1
meas tran t0 when v(dco)=$&vh rise=1 td=$&tw1
let tn = t0 + 0.3e-9
meas tran ta when v(dco)=$&vh rise=1 td=$&tn
while (ta > 0) & (ta < tw2) & (np < 1000)
  let tb = -1
  let tn = ta + 0.3e-9
  meas tran tb when v(dco)=$&vh rise=1 td=$&tn
  if (tb > ta) & (tb < tw2)
    let pv[np] = tb - ta
    let np = np + 1
  end
  let ta = tb
end
if np < 50
  echo "dco_bias bench: $&np periods read in the window"
  quit 1
end
* spread about the quadratic trend (index centred, so odd moments vanish)
let y = vector(np)
let k = 0
while k < np
  let y[k] = pv[k]
  let k = k + 1
end
let xq = (vector(np) - (np - 1)/2)/np
let m2 = mean(xq*xq)
let m4 = mean(xq*xq*xq*xq)
let my = mean(y)
let q1 = mean(xq*y)/m2
let q2 = (mean(xq*xq*y) - m2*my)/(m4 - m2*m2)
let q0 = my - q2*m2
let res = y - q0 - q1*xq - q2*xq*xq
let period_pp_pct = 100*(vecmax(res) - vecmin(res))/my
let raw_pp = 100*(vecmax(y) - vecmin(y))/my
let f_code_mhz = 1/my/1e6
let xmax = -1
let xmin = -1
let bmax = -1
let bmin = -1
meas tran xmax max v(xbias.x) from=$&tw1 to=$&tw2
meas tran xmin min v(xbias.x) from=$&tw1 to=$&tw2
meas tran bmax max v(vbp) from=$&tw1 to=$&tw2
meas tran bmin min v(vbp) from=$&tw1 to=$&tw2
* x and vbp sit above ground: a failed reading stays at -1
if (xmin < 0) | (xmax < xmin) | (bmin < 0) | (bmax < bmin)
  echo "dco_bias bench: no reading of x or vbp over the window"
  quit 1
end
let bias_x_pp_mv = 1e3*(xmax - xmin)
let bias_vbp_pp_mv = 1e3*(bmax - bmin)
let fc = floor(10*f_code_mhz + 0.5)/10
let rp = floor(1e3*raw_pp + 0.5)/1e3
echo "probe (1, 0, 128) $fps MHz; code ($hcs, $bcs, 128) $&fc MHz; $&np periods, spread $&rp % before the trend is taken out"
print bias_x_pp_mv
print bias_vbp_pp_mv
print period_pp_pct
print f_code_mhz
.endc
.end
