* Olispan loop bench, block delays at the corner, each measured once:
* - refbuf: from the REF source's mid-edge (50 MHz square, 100 ps edges,
*   50 ohm) to ref's mid-edge, loaded as in the loop: retime's d pin, the TDC's
*   ref pin (an estimate from the tdc bench: the TDC itself is 1,800 devices)
*   and the REF wire estimate;
* - divider: from its input's rising mid-edge to out's, counting 20, driven
*   at the S run's frequency with the DCO output's 45 ps edges through 100
*   ohm, for the behavioural divider of runs S and F.
* benches/loop.py writes run.inc (models and netlists of the corner, the
* parameters) and runs this deck in its own folder.
.include run.inc
vdda vdda 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p {10n-100p} 20n)
rref refsrc ref_in 50
xrefbuf ref_in 0 0 ref vdda 0 refbuf
xretime ref 0 ckr vdda 0 retime
CwRef ref 0 10f $ * estimate: ~100 um of M2, as in the analog top
CinTdcRef ref 0 {c_tdc_ref} $ * estimate: the TDC's ref pin (its bench)
vin divsrc 0 pulse(0 {vdd} 1n 45p 45p {0.5/f_div-45p} {1/f_div})
rin divsrc divin 100
vm4 m4 0 {vdd}
vm2 m2 0 {vdd}
vm0 m0 0 0
xdiv divin m0 m0 m2 m0 m4 div vdda 0 divider
CwDiv div 0 5f $ * estimate: the divider's output wire to the logic
.control
set num_threads=1
option method=trap bypass=1 klu
save v(refsrc) v(ref) v(divin) v(div)
tran 2p 60n 0 20p
rusage all
let vh = vdd_c / 2
meas tran refdly trig v(refsrc) val=$&vh rise=2 targ v(ref) val=$&vh rise=2
echo refdly_s = $&refdly
set wr_singlescale
set wr_vecnames
wrdata div.txt v(divin) v(div)
quit
.endc
.end
