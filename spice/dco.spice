* dco: 3-stage current-starved inverter ring DCO, 796-1000 MHz (Olispan)
* Ports (docs/blocks.md): vbp hdr0 hdr1 band0..band3 fine0..fine7 out vdd vss
* Plan: Olispan architecture, section "Analog blocks", row dco (R2, R8, F4, F5).
* - Header: PMOS legs of one unit (4 um x 0.5 um) from vdd to the ring's virtual
*   supply vv, gates at vbp; bias.spice's diode is a replica of two units, so a
*   leg in saturation carries a fixed multiple of the bias current (constant-gm
*   bias: the ring's speed tracks process and temperature, F5). Base leg 106 units
*   (always on), hdr0 80, hdr1 170: codes 106/186/276/356 units, steps 1.75, 1.48,
*   1.29 in current, compressed to 1.50/1.26/1.07 (tt), 1.42/1.12/1.04 (slow) and
*   1.52/1.31/1.17 (fast) in frequency as vv nears vdd (bench dco, schematic).
*   The total is set by header 3 with wire 1.2 at slow (1034 MHz against 1020);
*   the split keeps the step from code 1 to code 2 under a header's band span with
*   wire 1.2 (~1.3x), since that seam lies inside 780-1020 MHz at fast; the larger
*   first step leaves a gap between codes 0 and 1 with wire 1.2 only below 780 MHz
*   (note dco-range-w12).
*   A leg's gate is vbp when its bit is 1 (transmission gate), vdd when 0 (pull-up).
*   Bit 1 = leg on = faster.
* - vv decoupled by a 3.4 pF MOS capacitor: holds vv against the ring's edge
*   currents (ripple ~0.15 V/pC), settles in ~10 ns after a code change.
* - Ring nodes n1 -> n2 -> n3 -> n1 (L = 0.15: the ring needs all its speed for
*   1020 MHz at slow with wire 1.2 C_min; longer L misses it).
* - Banks: a bit is nfet varactors (gate on the ring node, source and drain on x,
*   body on vss, no isolated well) with an NMOS switch from x to vss and a PMOS
*   pull-up from x to vdd, both gated by the bit (an inverter onto x): bit 1 -> x at
*   vss, the channel inverts above Vt (C_on ~ 0.7 Cox averaged over the swing);
*   bit 0 -> x at vdd, no channel can form (Vgs <= vv - vdd < Vt), only depletion
*   and overlap (C_off ~ 0.35 Cox at L = 1): x is never floating (F4).
*   Switch and pull-up scale with the bit (m = weight), so every bit has the unit's
*   C_on/C_off and the weights stay binary.
* - Band bank: 4 bits on each node, unit = pair of 2.4 um x 1 um varactors (L = 1
*   for C_on/C_off 2.9, against 2.4 at L = 0.5: less off-capacitance carried for the
*   same span): bands span ~1.6x at mid fine at each header code.
* - Fine bank: 8 bits on n1 only (R8), unit = one 0.42 um x 0.5 um varactor
*   (0.72 fF switched): LSB ~0.4 MHz at 1000 MHz.
* - out: buffered from n3 (first stage on vv so its threshold tracks the ring swing).
* - wire: wire-load estimate on each ring node as a multiple of C_min = 320 fF, the
*   node's effective capacitance with every switch off (from the frequency shift of
*   200 fF added a node, tt, band 0, fine 0, every header code: 311-342 fF); benches
*   use 0.25, 1.2.
* Junctions: ad=as=w*0.29, pd=ps=2*(w+0.29) (0.29 um extension); sizes in um.
.subckt dco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd vss
+ wire=0.25
* ---- header: unit 4/0.5 (L = 0.5 for the starving device's flicker and output
* ---- resistance); units set so band 0 at mid fine reaches ~1030 MHz at header 0
* ---- at every corner (so the loop runs header 0) and header 3 with wire 1.2 reaches
* ---- 1020 MHz at slow (1034 MHz, bench dco)
XMhb vv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=106 mult=106 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ base leg, 106 units, always on: header code 0
XMh0 vv g0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=80 mult=80 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hdr0 leg, 80 units: code 1 = 1.75x code 0's current
XMh1 vv g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=170 mult=170 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hdr1 leg, 170 units: codes 2, 3 = 2.6x, 3.4x
* ---- leg gate select (static): g = vbp when bit = 1, vdd when bit = 0
XMi0n h0b hdr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
XMi0p h0b hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
XMt0n g0 hdr0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG n side: passes vbp (~0.6 V) well
XMt0p g0 h0b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG p side: passes vbp = vdd when en is low
XMu0 g0 hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up: leg off when bit = 0
XMi1n h1b hdr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
XMi1p h1b hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter, minimum: static
XMt1n g1 hdr1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG n side: passes vbp (~0.6 V) well
XMt1p g1 h1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG p side: passes vbp = vdd when en is low
XMu1 g1 hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up: leg off when bit = 0
* ---- vv decoupling: NMOS capacitor (gate on vv, inverted at vv ~1.2-1.6 V), 400 um^2
XCvv vss vv vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~3.4 pF: vv ripple and a code change's vv step settle in ~10 ns
* ---- ring: drive for ~0.6-1 pF a node at 1 GHz; p = 2 n for balanced edges (duty)
XMn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 1, n
XMp1 n2 n1 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 1, p (bulk on vv: own n-well)
XMn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 2, n
XMp2 n3 n2 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 2, p (bulk on vv: own n-well)
XMn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ring inverter 3, n
XMp3 n1 n3 vv vv sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ ring inverter 3, p (bulk on vv: own n-well)
* ---- band banks: unit = pair of 2.4/1 varactors (~25 fF on, ~9 fF off); switch 1/0.15 a
* ---- unit (~0.4 kohm: RC ~10 ps against a 1 ns period); pull-up 0.5/0.15 a unit holds x
* ---- at vdd against the ~9 fF coupled from the node
XMvb10 xb10 n1 xb10 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=2 mult=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band0 varactors, 1 pair(s) on n1
XMsb10 xb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb10 xb10 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb11 xb11 n1 xb11 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=4 mult=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band1 varactors, 2 pair(s) on n1
XMsb11 xb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb11 xb11 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb12 xb12 n1 xb12 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=8 mult=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band2 varactors, 4 pair(s) on n1
XMsb12 xb12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb12 xb12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb13 xb13 n1 xb13 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=16 mult=16 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band3 varactors, 8 pair(s) on n1
XMsb13 xb13 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb13 xb13 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
XMvb20 xb20 n2 xb20 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=2 mult=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band0 varactors, 1 pair(s) on n2
XMsb20 xb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb20 xb20 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb21 xb21 n2 xb21 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=4 mult=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band1 varactors, 2 pair(s) on n2
XMsb21 xb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb21 xb21 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb22 xb22 n2 xb22 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=8 mult=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band2 varactors, 4 pair(s) on n2
XMsb22 xb22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb22 xb22 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb23 xb23 n2 xb23 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=16 mult=16 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band3 varactors, 8 pair(s) on n2
XMsb23 xb23 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb23 xb23 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
XMvb30 xb30 n3 xb30 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=2 mult=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band0 varactors, 1 pair(s) on n3
XMsb30 xb30 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb30 xb30 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb31 xb31 n3 xb31 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=4 mult=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band1 varactors, 2 pair(s) on n3
XMsb31 xb31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb31 xb31 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb32 xb32 n3 xb32 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=8 mult=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band2 varactors, 4 pair(s) on n3
XMsb32 xb32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb32 xb32 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb33 xb33 n3 xb33 vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=16 mult=16 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ band3 varactors, 8 pair(s) on n3
XMsb33 xb33 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb33 xb33 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
* ---- fine bank on n1: unit = one 0.42/0.5 varactor (~0.72 fF switched); switch and pull-up
* ---- 0.42/0.15 a 4 units (minimum for bits 0-2)
XMvf0 xf0 n1 xf0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine0 varactors x1
XMsf0 xf0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine0 switch x1
XMpf0 xf0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine0 pull-up x1
XMvf1 xf1 n1 xf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine1 varactors x2
XMsf1 xf1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine1 switch x1
XMpf1 xf1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine1 pull-up x1
XMvf2 xf2 n1 xf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine2 varactors x4
XMsf2 xf2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine2 switch x1
XMpf2 xf2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine2 pull-up x1
XMvf3 xf3 n1 xf3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine3 varactors x8
XMsf3 xf3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine3 switch x2
XMpf3 xf3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine3 pull-up x2
XMvf4 xf4 n1 xf4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine4 varactors x16
XMsf4 xf4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine4 switch x4
XMpf4 xf4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine4 pull-up x4
XMvf5 xf5 n1 xf5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine5 varactors x32
XMsf5 xf5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine5 switch x8
XMpf5 xf5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine5 pull-up x8
XMvf6 xf6 n1 xf6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine6 varactors x64
XMsf6 xf6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine6 switch x16
XMpf6 xf6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine6 pull-up x16
XMvf7 xf7 n1 xf7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine7 varactors x128
XMsf7 xf7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine7 switch x32
XMpf7 xf7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine7 pull-up x32
* ---- wire loads
Cwn1 n1 vss {wire*320f} $ * estimate
Cwn2 n2 vss {wire*320f} $ * estimate
Cwn3 n3 vss {wire*320f} $ * estimate
Cwvv vv vss 20f $ * estimate
* ---- output buffer from n3: TDC chain input, divider, retime clock and outbuf input
* ---- (~30 fF) and 15 fF of wire: ~45 fF, edges <= 60 ps at slow
XMo1n o1 n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stage 1 on vv: threshold tracks the ring swing
XMo1p o1 n3 vv vv sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ stage 1 p, p/n = 2.5: raises its threshold on the starved swing (vv ~1.25 V) so clk duty is 48-51% at tt, slow, fast, sf, fs (w=10 gave 55-56%)
XMo2n out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stage 2 on vdd: ~45 fF with edges < 60 ps at slow
XMo2p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ stage 2, p = 1.9 n: edges matched at slow
Cwo1 o1 vss 2f $ * estimate
.ends dco
