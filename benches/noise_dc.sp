* Olispan noise bench, DCO static sensitivity: a DC current into vv against an untouched copy
* Two equal copies of the transistor DCO with its bias at the lock code
* (hdr, band, fine from run.inc), each on its own supply, solved together;
* the offset copy (xdo) takes i_dc into its virtual supply vv from the
* start. benches/noise.py reads both copies' frequencies over the end of the
* run: 2 pi df / i_dc is vv's sensitivity at low offsets, where the bias's
* slow settling after a charge on vv counts in full.
.include run.inc
vddo vddo 0 {vdd} $ offset copy's supply
vddr vddr 0 {vdd} $ reference copy's supply
ven en 0 {vdd} $ both biases enabled
vh0 h0 0 {vdd*(hdr-2*floor(hdr/2))} $ code levels from hdr, band, fine: ideal, never moving
vh1 h1 0 {vdd*floor(hdr/2)} $ header bit 1
vb0 b0 0 {vdd*(band-2*floor(band/2))} $ band bits
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))} $ band bit 1
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))} $ band bit 2
vb3 b3 0 {vdd*floor(band/8)} $ band bit 3
vf0 f0 0 {vdd*(fine-2*floor(fine/2))} $ fine bits (the DCO's pins, 128 mid)
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))} $ fine bit 1
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))} $ fine bit 2
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))} $ fine bit 3
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))} $ fine bit 4
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))} $ fine bit 5
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))} $ fine bit 6
vf7 f7 0 {vdd*floor(fine/128)} $ fine bit 7
xbo en vbpo vddo 0 bias $ offset copy's bias
xdo vbpo h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 outo vddo 0 dco $ offset copy
Clo outo 0 45f $ * estimate: TDC in pin, divider, retime clock, outbuf input and wire
xbr en vbpr vddr 0 bias $ reference copy's bias
xdr vbpr h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 outr vddr 0 dco $ reference copy
Clr outr 0 45f $ * estimate: as Clo
ioff 0 xdo.vv dc {i_dc} $ the offset: small against the ring's current, far above the numerical floor
* both copies from the bias voltages read at the end of the code dwell
.ic v(vbpo)={ic_vbp} v(xbo.ya)={ic_ya} v(xdo.vv)={ic_vv} v(xdo.n1)=0 v(xdo.run)={vdd} v(xdo.stp)=0
.ic v(vbpr)={ic_vbp} v(xbr.ya)={ic_ya} v(xdr.vv)={ic_vv} v(xdr.n1)=0 v(xdr.run)={vdd} v(xdr.stp)=0
.control
set num_threads=1
option seed=1
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10 reltol=1e-4
save v(xdo.n2) v(xdr.n2)
let te = t_stop
* 50 steps a 1 GHz cycle for frequency; both copies see the same steps
tran 10p $&te 0 20p
rusage all
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(xdo.n2) v(xdr.n2)
quit
.endc
.end
