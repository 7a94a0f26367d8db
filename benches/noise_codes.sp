* Olispan noise bench, DCO codes: header and band dwells for the lock code near 1000 MHz
* The transistor DCO with its bias, its output loaded by an estimate of its
* next stages; codes from ideal piecewise-constant levels, one code point a
* dwell. benches/noise.py writes run.inc (the corner's models and netlists,
* the code levels, t_stop) and reads v(out) over the end of each dwell, and
* the bias voltages there.
.include run.inc
vdd vdd 0 {vdd} $ supply
ven en 0 {vdd} $ bias enabled
xbias en vbp vdd 0 bias $ the DCO's bias
xdco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd 0 dco $ codes from run.inc
Cload out 0 45f $ * estimate: TDC in pin, divider, retime clock, outbuf input and wire
* the ring's kick; its supply near its running level; stop detect at its running state
.ic v(xdco.n1)=0 v(xdco.vv)={0.75*vdd} v(xdco.run)={vdd} v(xdco.stp)=0
.control
set num_threads=1
option seed=1
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10
save v(out) v(vbp) v(xdco.vv) v(xbias.ya)
let te = t_stop
* 50 steps a 1 GHz cycle for frequency
tran 10p $&te 0 20p
rusage all
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(out) v(vbp) v(xdco.vv) v(xbias.ya)
quit
.endc
.end
