* Olispan noise bench, refbuf: jitter estimate per REF edge, square drive
* Three copies of refbuf (dither 0), each on its own supply:
*   xq: the loop's REF source (50 MHz square 0..vdd, 100 ps edges, through
*       50 ohm) loaded as in the loop (retime's d pin, the TDC's ref pin,
*       wire): the input's slope at the Schmitt's upper threshold;
*   xt: a slow ramp through 50 ohm: the upper threshold (v(in_t) when sn
*       falls through vdd/2);
*   xn: held at DC for .noise: ref_in at the upper threshold, sn held at vdd
*       by a bench source (the loop opened at its pre-switch level, where the
*       rising edge fires, so the operating point is unique). The rising edge
*       fires when MN2's gate-source voltage v(ref_in) - v(xn) reaches its
*       threshold: the noise of v(in_n, xn.xn), divided by its DC gain from
*       the source, is the input-referred noise; divided by the input's slope
*       it is the jitter refbuf adds. The 50 ohm is noiseless there
*       (noisy=0): the source's own noise belongs to the reference.
* Printed: vth_up_v, slope_v_per_s, noise_in_v, jitter_s (estimate).
.include run.inc
vddq vddq 0 {vdd} $ a supply a copy
vddt vddt 0 {vdd} $ as vddq
vddn vddn 0 {vdd} $ as vddq
* the loop's REF source (benches/loop_delays.sp): rising mid-edges at 5.05, 25.05, 45.05 ns
vsq sq 0 pulse(0 {vdd} 5n 100p 100p {10n-100p} 20n) $ square, 100 ps edges
rq sq in_q 50 $ the source's 50 ohm
xq in_q 0 0 ref_q vddq 0 refbuf $ dither 0
xrq ref_q 0 ckr_q vddq 0 retime $ retime's d pin as load, clk low
Cwq ref_q 0 10f $ * estimate: REF wire, as CwRef in the loop decks
Ctq ref_q 0 {c_tdc_ref} $ * estimate: the TDC's ref pin (its bench)
vst st 0 pwl(0 0 50n {vdd}) $ slow ramp, vdd in 50 ns: the static threshold
rt st in_t 50 $ as rq
xt in_t 0 0 ref_t vddt 0 refbuf $ thresholds on the ramp
Ctt ref_t 0 20f $ the loop's ref load, lumped
vsn sn_src 0 dc {vdd/2} ac 1 $ moved to the upper threshold before .noise
rn sn_src in_n 50 noisy=0 $ noiseless: the source's noise is the reference's
xn in_n 0 0 ref_n vddn 0 refbuf $ noise copy
vhold xn.sn 0 {vdd} $ sn held at its pre-switch level
Ctn ref_n 0 20f $ the loop's ref load (not in the noise path: sn is held)
.control
set num_threads=1
option seed=1
option method=trap bypass=1 reltol=1e-4 trtol=1
* the sparse solver: KLU breaks .noise
option sparse
let ok = 1
let vh = vdd_c/2
tran 2p 50n 0 5p
* the upper threshold on the ramp
meas tran ttu when v(xt.sn)=$&vh fall=1
meas tran vtu find v(in_t) at=ttu
foreach m ttu vtu
  if length($m) = 0
    let ok = 0
  end
end
if ok = 0
  echo "error: the ramp found no upper threshold"
  quit 1
end
* the square's slope at the threshold, second rising edge (+-10 mV)
let vlo = vtu - 0.01
let vhi = vtu + 0.01
meas tran ta when v(in_q)=$&vlo rise=2
meas tran tb when v(in_q)=$&vhi rise=2
foreach m ta tb
  if length($m) = 0
    let ok = 0
  end
end
if ok = 0
  echo "error: the square does not cross the upper threshold"
  quit 1
end
if (tb <= ta) | (ta < 20n) | (tb > 30n)
  echo "error: the square's crossings are not those of its second rising edge"
  quit 1
end
let slope = 0.02/(tb - ta)
set r_vtu = "$&vtu"
set r_slope = "$&slope"
* noise at the threshold: 10 kHz (the jitter band's lower end) to 10 GHz
alter vsn dc = $r_vtu
noise v(in_n,xn.xn) vsn dec 20 10k 10G
let ont = onoise_total
set r_ont = "$&ont"
setplot previous
let h0 = onoise_spectrum[0]/inoise_spectrum[0]
let sigin = $r_ont/h0
if (h0 < 0.1) | (sigin <= 0)
  echo "error: noise analysis failed"
  quit 1
end
let jit = sigin/$r_slope
rusage all
echo "vth_up_v = $r_vtu"
echo "slope_v_per_s = $r_slope"
echo "noise_in_v = $&sigin"
echo "gain_dc = $&h0"
echo "jitter_s = $&jit"
quit 0
.endc
.end
