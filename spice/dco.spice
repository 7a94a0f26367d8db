* dco: 3-stage inverter ring DCO, 796-1000 MHz (Olispan)
* Ports (docs/blocks.md): vbp hdr0 hdr1 band0..band3 fine0..fine7 out vdd vss
* - Virtual supply vv through a PMOS header: base leg (1 unit, gate at vbp, always on)
*   plus hdr0 (1 unit) and hdr1 (2 units); a leg's gate is vbp when its bit is 1
*   (transmission gate), vdd when 0 (pull-up). Bit 1 = leg on = faster.
* - Ring nodes n1 -> n2 -> n3 -> n1. Each node carries a 4-bit band bank; n1 alone
*   carries the 8-bit fine bank (R8). A bank bit is a pair of nfet varactors (gate on
*   the ring node, source/drain/bulk joined on node x) over an NMOS switch that pulls x
*   to vss when the bit is 1: more capacitance, lower frequency. Binary weights by m=.
*   Layout note: the varactor body is node x, so the pairs sit in an isolated p-well
*   (deep n-well); its well capacitance is not in this schematic.
* - out: buffered from n3 (first stage on vv so its threshold tracks the ring swing).
* - wire: wire-load estimate on each ring node as a multiple of C_min = 200 fF, the
*   node's effective capacitance with every switch off (from the frequency shift of
*   added load at tt, header code 3); the bench uses wire=0.25 and wire=1.2.
* Sizes: ring L=0.18 (above minimum for flicker; 0.25 misses 1020 MHz at slow, wire 1.2,
* since the wire load scales with the ring's own gate load),
* header L=0.5 (flicker of the starving device).
.subckt dco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd vss
+ wire=0.25
* ---- header: 100 um/0.5 um units (1020 MHz at slow with wire 1.2); base 1 unit, so the codes
* ---- step the drive 1:2:3:4 (compressed by the light starving) and span the corners
Mhb vv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 m=1 ad=29 as=29 pd=200.6 ps=200.6 $ base leg, 1 unit, always on: sets the lowest code's speed
Mh0 vv g0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 m=1 ad=29 as=29 pd=200.6 ps=200.6 $ hdr0 leg, 1 unit
Mh1 vv g1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 m=2 ad=29 as=29 pd=200.6 ps=200.6 $ hdr1 leg, 2 units
* ---- leg gate select (static): g = vbp when bit = 1, vdd when bit = 0
Mi0n h0b hdr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
Mi0p h0b hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
Mt0n g0 hdr0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG n side: passes vbp (~0.17 V) well
Mt0p g0 h0b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG p side: passes vbp=vdd when en is low
Mu0 g0 hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up: leg off when bit = 0
Mi1n h1b hdr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
Mi1p h1b hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
Mt1n g1 hdr1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG n side: passes vbp (~0.17 V) well
Mt1p g1 h1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG p side: passes vbp=vdd when en is low
Mu1 g1 hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up: leg off when bit = 0
* ---- ring: drive for ~0.45-1 pF a node at 1 GHz; p = 2 n for balanced edges (duty)
Mn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 1, n
Mp1 n2 n1 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.18 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 1, p (bulk on vv: own n-well)
Mn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 2, n
Mp2 n3 n2 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.18 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 2, p (bulk on vv: own n-well)
Mn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 3, n
Mp3 n1 n3 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.18 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 3, p (bulk on vv: own n-well)
* ---- band banks: unit pair 2 x (4.2 um x 0.7 um), ~30 fF switched a node at 1 GHz;
* ---- switch 2.5 um a unit keeps its RC (~20 ps) short of the edge time
Mvb10 xb10 n1 xb10 xb10 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band0 varactor pair x1 on n1
Msb10 xb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band0 switch x1
Mvb11 xb11 n1 xb11 xb11 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band1 varactor pair x2 on n1
Msb11 xb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band1 switch x2
Mvb12 xb12 n1 xb12 xb12 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=8 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band2 varactor pair x4 on n1
Msb12 xb12 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band2 switch x4
Mvb13 xb13 n1 xb13 xb13 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=16 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band3 varactor pair x8 on n1
Msb13 xb13 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band3 switch x8
Mvb20 xb20 n2 xb20 xb20 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band0 varactor pair x1 on n2
Msb20 xb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band0 switch x1
Mvb21 xb21 n2 xb21 xb21 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band1 varactor pair x2 on n2
Msb21 xb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band1 switch x2
Mvb22 xb22 n2 xb22 xb22 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=8 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band2 varactor pair x4 on n2
Msb22 xb22 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band2 switch x4
Mvb23 xb23 n2 xb23 xb23 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=16 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band3 varactor pair x8 on n2
Msb23 xb23 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band3 switch x8
Mvb30 xb30 n3 xb30 xb30 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band0 varactor pair x1 on n3
Msb30 xb30 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band0 switch x1
Mvb31 xb31 n3 xb31 xb31 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band1 varactor pair x2 on n3
Msb31 xb31 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band1 switch x2
Mvb32 xb32 n3 xb32 xb32 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=8 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band2 varactor pair x4 on n3
Msb32 xb32 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band2 switch x4
Mvb33 xb33 n3 xb33 xb33 sky130_fd_pr__nfet_01v8 w=4.2 l=0.7 m=16 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ band3 varactor pair x8 on n3
Msb33 xb33 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ band3 switch x8
* ---- fine bank on n1: unit pair 2 x (0.5 um x 0.15 um) (~0.8 fF switched): LSB ~0.45 MHz,
* ---- fine range (255 LSB) >= band step + 29 MHz at the operating header
Mvf0 xf0 n1 xf0 xf0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine0 varactor pair x1
Msf0 xf0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine0 switch x1
Mvf1 xf1 n1 xf1 xf1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine1 varactor pair x2
Msf1 xf1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine1 switch x2
Mvf2 xf2 n1 xf2 xf2 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine2 varactor pair x4
Msf2 xf2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine2 switch x4
Mvf3 xf3 n1 xf3 xf3 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine3 varactor pair x8
Msf3 xf3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine3 switch x8
Mvf4 xf4 n1 xf4 xf4 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine4 varactor pair x16
Msf4 xf4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine4 switch x16
Mvf5 xf5 n1 xf5 xf5 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine5 varactor pair x32
Msf5 xf5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine5 switch x32
Mvf6 xf6 n1 xf6 xf6 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine6 varactor pair x64
Msf6 xf6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine6 switch x64
Mvf7 xf7 n1 xf7 xf7 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=256 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fine7 varactor pair x128
Msf7 xf7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine7 switch x128
* ---- wire loads
Cwn1 n1 vss {wire*200f} $ * estimate
Cwn2 n2 vss {wire*200f} $ * estimate
Cwn3 n3 vss {wire*200f} $ * estimate
Cwvv vv vss 20f $ * estimate
* ---- output buffer from n3: TDC chain (10 fF), divider (5 fF), retime clock (5 fF),
* ---- outbuf input (~12 fF) and 10 fF of wire: ~45 fF, edges <= 60 ps at slow
Mo1n o1 n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stage 1 on vv: threshold tracks the ring swing
Mo1p o1 n3 vv vv sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage 1 p (p/n = 1.7: centres out's duty)
Mo2n out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stage 2 on vdd: ~45 fF with edges < 60 ps at slow
Mo2p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ stage 2, p = 1.9 n: edges matched at slow
Cwo1 o1 vss 2f $ * estimate
.ends dco
