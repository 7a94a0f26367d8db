* Olispan noise bench, DCO impulse sensitivity: charge kicks against an unkicked copy
* Two equal copies of the transistor DCO with its bias at the lock code
* (hdr, band, fine from run.inc), each on its own supply, solved together so
* that both see the same time steps. The kicked copy (xdk) takes short
* current pulses (run.inc: ik_n1, ik_n2, ik_n3 into the ring's nodes, ik_vv
* into its virtual supply), one every few cycles; the reference copy (xdr)
* runs untouched. benches/noise.py reads each kick's phase shift from the
* two copies' n2 edges between kicks, the kicks' phases from the reference's
* n1 edges, the reference's node voltages over one late cycle (for the
* frozen noise points), its frequency and its supply current.
.include run.inc
vddk vddk 0 {vdd} $ kicked copy's supply
vddr vddr 0 {vdd} $ reference copy's supply: the DCO's power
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
xbk en vbpk vddk 0 bias $ kicked copy's bias
xdk vbpk h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 outk vddk 0 dco $ kicked copy
Clk outk 0 45f $ * estimate: TDC in pin, divider, retime clock, outbuf input and wire
xbr en vbpr vddr 0 bias $ reference copy's bias
xdr vbpr h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 outr vddr 0 dco $ reference copy, never kicked
Clr outr 0 45f $ * estimate: as Clk
* both copies from the same start: bias voltages read at the end of the
* code dwell, the ring kicked at n1, stop detect at its running state
.ic v(vbpk)={ic_vbp} v(xbk.ya)={ic_ya} v(xdk.vv)={ic_vv} v(xdk.n1)=0 v(xdk.run)={vdd} v(xdk.stp)=0
.ic v(vbpr)={ic_vbp} v(xbr.ya)={ic_ya} v(xdr.vv)={ic_vv} v(xdr.n1)=0 v(xdr.run)={vdd} v(xdr.stp)=0
.control
set num_threads=1
option seed=1
option method=trap bypass=0 klu vntol=1e-4 abstol=1e-10 reltol=1e-4
option numdgt=12
save v(xdk.n2) v(xdr.n2) v(xdr.n1) v(xdr.n3) v(xdr.vv) i(vddr)
let te = t_stop
* 200 steps a 1 GHz cycle, as for jitter
tran 1p $&te 0 5p
rusage all
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(xdk.n2) v(xdr.n2) v(xdr.n1) v(xdr.n3) v(xdr.vv) i(vddr)
quit
.endc
.end
