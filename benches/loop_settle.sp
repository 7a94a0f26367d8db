* Olispan loop bench, runs S (settling) and F (frequency step): the closed
* loop with the DCO and divider behavioural, fitted at this corner from the
* transistor blocks as the loop loads them; refbuf, TDC and retime as
* transistors (schematic, wire estimates); the logic co-simulated in Icarus.
* benches/loop.py writes run.inc (models and netlists of the corner, the
* run's parameters, the DCO's fitted table, the TDC with its bridges and the
* logic) in the run's own folder and runs this deck there.
* S ends 1 us after the bench's end rule holds (16 cycles with the logic's
* phase error within 1/8 UI; S is judged from DCO edges, never from it), at
* 1.5 us at the earliest and at t_cap at the latest; F ends at t_cap.
.include run.inc
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
* 50 MHz REF: a square with 100 ps edges from a 50 ohm source
vref refsrc 0 pulse(0 {vdd} {t_refdly} 100p 100p {10n-100p} 20n)
rref refsrc ref_in 50
xrefbuf ref_in dith0 dith1 ref vdda 0 refbuf
xretime ref dco ckr vdda 0 retime
* wire: the DCO output to the TDC, divider, retime and output buffer; REF to
* the TDC's clock root and retime (as in the analog top)
CwDco dco 0 15f $ * estimate: ~150 um of M2
CwRef ref 0 10f $ * estimate: ~100 um of M2
* behavioural DCO: d_osc on the tuning word ftune = 255 - fine (fine bit 1 =
* slower), the fine bits read from the logic's bridges
afine [fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a] d2a
bftune ftune 0 v = 255 - (128*v(fine7_a) + 64*v(fine6_a) + 32*v(fine5_a) + 16*v(fine4_a)
+ + 8*v(fine3_a) + 4*v(fine2_a) + 2*v(fine1_a) + v(fine0_a)) / {vdd}
aosc %v ftune dco_d dcob
adco [dco_d] [dco] d2a_dco
* logic clocks and requests: pclk 100 MHz, reset released at t_reset, one
* APB write (the F run's step of N) requested at t_step
vpclk pclk 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vrst rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {t_reset} 0 {t_reset+100p} {vdd})
vstep nstep 0 pwl(0 0 {t_step} 0 {t_step+100p} {vdd})
aclk [pclk rstn nstep refsrc] [pclk_d rstn_d nstep_d ref_d] a2d
* logic outputs that reach blocks: through bridges and kit buffers
alg_en [en_d] [en_l] d2a_r1
xb_en en_l 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
alg_dith0 [dith0_d] [dith0_l] d2a_r0
xb_dith0 dith0_l 0 0 vddl vddl dith0 sky130_fd_sc_hd__buf_2
alg_dith1 [dith1_d] [dith1_l] d2a_r0
xb_dith1 dith1_l 0 0 vddl vddl dith1 sky130_fd_sc_hd__buf_2
alock [lock_d] [lock] d2a_r0
asettled [settled_d] [settled] d2a_r0
.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1; keep the standard 7
set xtrtol=7
* vntol 0.1 mV, abstol 0.1 nA: 12% less CPU than the defaults (1 uV, 1 pA) in
* a 400 ns copy of run S at fast (508 s against 450 s), the logic's readings
* (eps, per) alike within one tap where a DCO edge lies on a tap's boundary
* (build/dev/sx, note loop-s-cost); the signals are volts and tens of uA
option method=trap bypass=1 klu vntol=1e-4 abstol=1e-10
* keep only what is measured: a whole-circuit record runs to gigabytes
save v(refsrc) v(dco) v(ftune) v(ckr) v(lock) v(settled)
let tcap = t_cap
let tmin = t_min
if run_s > 0
  stop when v(settled) > 0.8
end
* no 10 ps step ceiling: the DCO is d_osc, whose edges are events; without
* a tmax ngspice would take tstep (10 ps) as one. 50 ps: the TDC chain and
* retime set the step. The chain then reads about 4% slow against the tdc
* bench (38 taps a period where its 25.5 ps tap gives 39.4; a 10 ps ceiling
* agrees but costs 1.9x the points); the logic measures g from these same
* words, so the loop runs on what its TDC reads (note loop-s-step-ceiling)
tran 10p $&tcap 0 50p
let tl = time[length(time)-1]
if tl < tcap - 1n
  * S: the bench's end rule held from tl; run on for 1 us, and at least to t_min
  echo settled_s = $&tl
  let te = tl + 1u
  if te < tmin
    let te = tmin
  end
  if te > tcap
    let te = tcap
  end
  delete all
  stop when time > $&te
  resume
end
let tl = time[length(time)-1]
echo run_end_s = $&tl
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(refsrc) v(dco) v(ftune) v(ckr) v(lock) v(settled)
quit
.endc
.end
