Olispan retime bench: aperture sweep, resolution time constant, MTBF
* Schematic figures. REF comes from a driver like refbuf's output stages
* (below), loaded like the real ref net: the TDC's ref pin (30 fF), 20 fF
* of wire and retime's d pin. clk is the DCO: 1 GHz through
* 50 ohm with 60 ps edges. q carries the logic's clock input (a kit buffer,
* 5 fF) and 10 fF of wire: 15 fF. The sampling edge is clk's second rising
* edge (1.23 ns); each run stops 650 ps after it.
* offset = t(ref crosses vdd/2) - t(clk pin crosses vdd/2); clock-to-q =
* t(s1, the first stage's output, crosses vdd/2 rising) - t(clk).
* 1. the aperture is found to 1 ps by bisection on the sampled value;
* 2. the REF-to-DCO offset is swept from -50 to +50 ps around it in 1 ps
*    steps (R4); each point is printed as "pt: set_offset_ps offset_ps
*    cq_ps" (cq 9999 where REF was sampled low);
* 3. the 1 ps step that holds the aperture is bisected 18 times more, by
*    a small DC step on the REF source in series with its ramp (a shift of
*    dV moves the crossing by dV/(vdd/1 ns) exactly on the linear ramp);
*    each point is printed as "bs: distance_to_aperture_ps cq_ps";
* 4. REF is then set 1 ps to 1e-6 ps early of the aperture on a log grid
*    (17 points, also "bs:" lines), so the fit has points at every corner.
* benches/retime_fit.py (the post script) fits cq = a - tau*ln(dm - d) on
* the sampled-high side and prints tau_ps, t0_ps, mtbf_log10_years and
* clk_to_q_ps. This deck prints power_mw (retime's own supply, REF low,
* clk at 1 GHz, one cycle) and aperture_ps.
.param vdd=1.8
.option method=trap
.option reltol=1e-6

Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}
* REF: a square (ramp delay altered per run, plus a fine DC step) through
* 50 ohm into two inverters sized as refbuf's pre-driver and driver
* (4/8 and 12/24 um), so that d sees refbuf's output edge (~45 ps at tt)
* without refbuf's slow start-up (its Schmitt's xn node settles over
* several cycles after the DC start, which moved REF by 0.28 ps per ps of
* source delay at slow)
Vr rs0 0 PULSE(0 {vdd} 0.5n 1n 1n 20n 40n)
Vfine rs rs0 DC 0
Rr rs rin 50
XDN1 rb rin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP1 rb rin vddr vddr sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDN2 ref rb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XDP2 ref rb vddr vddr sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
Ctdc ref 0 30f
Cwr ref 0 20f
* DCO clock, 1 GHz, 50 ohm, 60 ps edges
Vck cks 0 PULSE(0 {vdd} 0.2n 60p 60p 440p 1n)
Rck cks clk 50
xdut ref clk q vdd 0 retime
* q load: kit buffer input (5 fF) and wire (10 fF)
Cq q 0 15f

.control
set num_threads=1
option seed=1
op
let vv = v(vdd)
let vvh = vv/2
set vddv = "$&vv"
set vh = "$&vvh"
* ---- calibration runs: clk edge, power (REF late), offset at td 0.5 ns
alter @vr[pulse] = [ 0 $vddv 2n 1n 1n 20n 40n ]
tran 10p 1.88n
meas tran tck when v(clk)=$vh rise=2
meas tran ip avg i(Vdd) from=0.23n to=1.23n
if (length(tck) = 0) | (length(ip) = 0)
  echo "error: calibration measure failed"
  quit 1
end
let pw = -ip*$vddv*1e3
set pw = "$&pw"
set tck = "$&tck"
alter @vr[pulse] = [ 0 $vddv 0.5n 1n 1n 20n 40n ]
tran 10p 1.88n
meas tran tr0 when v(ref)=$vh rise=1
if length(tr0) = 0
  echo "error: calibration measure failed"
  quit 1
end
let off0 = tr0 - $tck
set off0 = "$&off0"
* ---- 1. coarse bisection of the aperture, -120..+80 ps, to 1 ps
set lo = -120
set hi = 80
foreach it 1 2 3 4 5 6 7 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let td = 0.5e-9 + $mid*1e-12 - $off0
  set tdv = "$&td"
  alter @vr[pulse] = [ 0 $vddv $tdv 1n 1n 20n 40n ]
  tran 10p 1.88n
  let tend = time[length(time)-1]
  if tend < 1.87e-9
    echo "error: transient failed in the coarse search"
    quit 1
  end
  meas tran sfin find v(xdut.s1) at=1.87n
  if sfin < $vh
    set hi = $mid
  else
    set lo = $mid
  end
end
let ctr = floor(($lo + $hi)/2)
set ctr = "$&ctr"
echo "note: aperture near $ctr ps"
* ---- 2. the sweep, 1 ps steps over the aperture +-50 ps
set blo = -1000
set bhi = 1000
foreach k -50 -49 -48 -47 -46 -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  let dset = $ctr + $k
  set dset = "$&dset"
  let td = 0.5e-9 + $dset*1e-12 - $off0
  set tdv = "$&td"
  alter @vr[pulse] = [ 0 $vddv $tdv 1n 1n 20n 40n ]
  tran 10p 1.88n
  let tend = time[length(time)-1]
  if tend < 1.87e-9
    echo "error: transient failed at offset $dset ps"
    quit 1
  end
  meas tran tc when v(clk)=$vh rise=2
  meas tran tr when v(ref)=$vh rise=1
  meas tran sfin find v(xdut.s1) at=1.87n
  if (length(tc) = 0) | (length(tr) = 0) | (length(sfin) = 0)
    echo "error: sweep measure failed"
    quit 1
  end
  let dl = (tr - tc)*1e12
  if sfin < $vh
    let cq = 9999
    if $dset < $bhi
      set bhi = $dset
    end
  else
    meas tran ts when v(xdut.s1)=$vh rise=1
    let cq = (ts - tc)*1e12
    if $dset > $blo
      set blo = $dset
    end
  end
  echo "pt: $dset $&dl $&cq"
end
let bw = $bhi - $blo
if ($blo < -900) | ($bhi > 900) | (bw > 1.5) | (bw < 0.5)
  echo "error: the sweep did not bracket the aperture in one 1 ps step"
  quit 1
end
* ---- 3. fine bisection inside [blo, blo + 1 ps] by the DC step
let td = 0.5e-9 + $blo*1e-12 - $off0
set tdv = "$&td"
alter @vr[pulse] = [ 0 $vddv $tdv 1n 1n 20n 40n ]
setplot const
let flo = 0
let fhi = 1
let fv = vector(18)
let cqv = vector(18)
foreach it 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  setplot const
  let fmid = (flo + fhi)/2
  let fv[$it] = fmid
  let vfv = -fmid*$vddv/1000
  alter Vfine dc = vfv
  tran 10p 1.88n
  let tend = time[length(time)-1]
  if tend < 1.87e-9
    echo "error: transient failed in the fine bisection"
    quit 1
  end
  meas tran tc when v(clk)=$vh rise=2
  meas tran sfin find v(xdut.s1) at=1.87n
  if sfin < $vh
    set high = 0
    set cqs = 9999
  else
    set high = 1
    meas tran ts when v(xdut.s1)=$vh rise=1
    let cq = (ts - tc)*1e12
    set cqs = "$&cq"
  end
  setplot const
  let cqv[$it] = $cqs
  if $high = 1
    let flo = fmid
  else
    let fhi = fmid
  end
end
setplot const
let fm = (flo + fhi)/2
let xv = fm - fv
foreach it 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let tx = xv[$it]
  let tq = cqv[$it]
  echo "bs: $&tx $&tq"
end
* ---- 4. a log grid on the sampled-high side: 1 ps down to 1e-6 ps
foreach xg 1 0.5 0.2 0.1 0.05 0.02 0.01 5e-3 2e-3 1e-3 5e-4 2e-4 1e-4 5e-5 2e-5 1e-5 1e-6
  setplot const
  let vfv = -(fm - $xg)*$vddv/1000
  alter Vfine dc = vfv
  tran 10p 1.88n
  let tend = time[length(time)-1]
  if tend < 1.87e-9
    echo "error: transient failed on the log grid"
    quit 1
  end
  meas tran tc when v(clk)=$vh rise=2
  meas tran sfin find v(xdut.s1) at=1.87n
  if sfin < $vh
    echo "bs: $xg 9999"
  else
    meas tran ts when v(xdut.s1)=$vh rise=1
    let cq = (ts - tc)*1e12
    echo "bs: $xg $&cq"
  end
end
setplot const
let ap = $blo + fm
echo "power_mw = $pw"
echo "aperture_ps = $&ap"
quit 0
.endc
.end
