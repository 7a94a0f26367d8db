* dco: three-stage starved ring DCO (Olispan)
* Ports (docs/blocks.md): vbp hdr0 hdr1 band0..band3 fine0..fine7 out vdd vss
* - Header: PMOS legs of one unit (4/0.5) from vdd to the ring's virtual supply
*   vv, every gate on vbp. bias.spice's replica is two units behind their
*   switch, so a leg carries (its units / 2) x the bias current. Base leg 120
*   units (always on, header code 0), hdr0 78, hdr1 410: codes 120, 198, 530,
*   608 units. Code 0 keeps band 15 at fine 255 below 796 MHz at ff, 1.89 V,
*   -40 C. Code 1 sits between two limits: band 0 at fine 128 must reach
*   1020 MHz at ss, 1.71 V, -40 C with the passives high, and its band 15 at
*   fine 255 must stay under code 0's reach at ff, -40 C with the passives
*   high (a smaller code 1 fails the first, a larger the second). Code 3 is
*   the top the ring reaches at ss, 1.71 V, -40 C with wire 1.2. A unit at 16 uA sits at gm/ID ~7.5 (oltable vgs --dev
*   pfet_01v8 --l 0.5 --w 4 --id 16u): strong enough inversion for matching
*   and flicker, Vsg ~1.2 V leaves vv its headroom.
*   Each leg is switched at its source by a PMOS of 1.5/0.15 a unit, gate low
*   when the bit is 1; the legs' gates never move, so a code change puts no
*   gate charge on vbp. Bit 1 = leg on = faster.
* - vv decoupled by a MOS capacitor against the ring's edge currents.
* - Ring n1 -> n2 -> n3 -> n1, L = 0.15, p = 2 n; widths set by the top code's
*   speed with wire 1.2 at ss, 1.71 V, -40 C: six stage delays of an n 28.6 / p
*   57.2 inverter into C_min plus that wire (oltable inv --corner cold_ss --k 28.6
*   --load 850f) stay under 1 ns with the starving header's margin.
* - Banks: a bit is nfet varactors (gate on the ring node, source and drain on
*   x, body on vss, no isolated well) with an NMOS switch from x to vss and a
*   PMOS pull-up from x to vdd, both gated by the bit: bit 1 puts x at vss and
*   the channel inverts; bit 0 puts x at vdd, where no channel forms. x never
*   floats. Switch and pull-up scale with the bit, so the weights stay binary.
* - Band bank: 4 bits on each node, unit a pair of 2.8/1 varactors (L = 1 for
*   the larger on/off ratio): each header code's bands span more than its step
*   to the next code with wire 0.25.
* - Fine bank: 8 bits on n1 only, unit one 0.42/0.5 varactor.
* - out: buffered from n3.
* - wire: wire-load estimate on each ring node as a multiple of 385 fF, the
*   wire unit, near C_min (the node's capacitance with every switch off, from
*   the frequency shift of 200 fF added a node, tt, band 0, fine 0, every
*   header code; docs/blocks.md gives it); benches use 0.25 and 1.2.
* Junctions: ad=as=w*0.29, pd=ps=2*(w+0.29); sizes in um.
.subckt dco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd vss
+ wire=0.25
* ---- header: legs of one unit (4/0.5), every gate on vbp; each leg switched
* ---- at its source by a PMOS of 1.5/0.15 a unit, so a code change leaves the
* ---- legs' gates where they are
XMsb sb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=120 mult=120 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ base switch, always on: the same drop as a switched leg
XMhb vv vbp sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=120 mult=120 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ base leg, always on: header code 0
XMs0 s0 h0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=78 mult=78 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hdr0 source switch, on when the bit is 1
XMh0 vv vbp s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=78 mult=78 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hdr0 leg
XMs1 s1 h1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=410 mult=410 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hdr1 source switch, on when the bit is 1
XMh1 vv vbp s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=410 mult=410 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hdr1 leg
* ---- bit inverters: switch gates low when the bit is 1
XMi0n h0b hdr0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static: drives the switches' gates
XMi0p h0b hdr0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static: drives the switches' gates
XMi1n h1b hdr1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static: drives the switches' gates
XMi1p h1b hdr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static: drives the switches' gates
* ---- vv decoupling: NMOS capacitor, gate on vv (inverted)
XCvv vss vv vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~3.4 pF: holds vv against the ring's edges
* ---- ring: p = 2 n for balanced edges
XMn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=28.6 l=0.15 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ ring inverter 1, n
XMp1 n2 n1 vv vv sky130_fd_pr__pfet_01v8 w=57.2 l=0.15 ad=16.588 as=16.588 pd=114.98 ps=114.98 $ ring inverter 1, p (bulk on vv: own n-well)
XMn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=28.6 l=0.15 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ ring inverter 2, n
XMp2 n3 n2 vv vv sky130_fd_pr__pfet_01v8 w=57.2 l=0.15 ad=16.588 as=16.588 pd=114.98 ps=114.98 $ ring inverter 2, p (bulk on vv: own n-well)
XMn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=28.6 l=0.15 ad=8.294 as=8.294 pd=57.78 ps=57.78 $ ring inverter 3, n
XMp3 n1 n3 vv vv sky130_fd_pr__pfet_01v8 w=57.2 l=0.15 ad=16.588 as=16.588 pd=114.98 ps=114.98 $ ring inverter 3, p (bulk on vv: own n-well)
* ---- band banks: unit a pair of 2.8/1 varactors; switch 1/0.15 a unit (its RC
* ---- small against a period); pull-up 0.5/0.15 a unit holds x at vdd against the
* ---- off varactors' coupling
XMvb10 xb10 n1 xb10 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band0 varactors, 1 pair(s) on n1
XMsb10 xb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb10 xb10 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb11 xb11 n1 xb11 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band1 varactors, 2 pair(s) on n1
XMsb11 xb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb11 xb11 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb12 xb12 n1 xb12 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=8 mult=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band2 varactors, 4 pair(s) on n1
XMsb12 xb12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb12 xb12 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb13 xb13 n1 xb13 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=16 mult=16 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band3 varactors, 8 pair(s) on n1
XMsb13 xb13 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb13 xb13 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
XMvb20 xb20 n2 xb20 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band0 varactors, 1 pair(s) on n2
XMsb20 xb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb20 xb20 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb21 xb21 n2 xb21 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band1 varactors, 2 pair(s) on n2
XMsb21 xb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb21 xb21 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb22 xb22 n2 xb22 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=8 mult=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band2 varactors, 4 pair(s) on n2
XMsb22 xb22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb22 xb22 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb23 xb23 n2 xb23 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=16 mult=16 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band3 varactors, 8 pair(s) on n2
XMsb23 xb23 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb23 xb23 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
XMvb30 xb30 n3 xb30 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band0 varactors, 1 pair(s) on n3
XMsb30 xb30 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band0 switch x1: x to vss when the bit is 1
XMpb30 xb30 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band0 pull-up x1: x to vdd when the bit is 0
XMvb31 xb31 n3 xb31 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band1 varactors, 2 pair(s) on n3
XMsb31 xb31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band1 switch x2: x to vss when the bit is 1
XMpb31 xb31 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band1 pull-up x2: x to vdd when the bit is 0
XMvb32 xb32 n3 xb32 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=8 mult=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band2 varactors, 4 pair(s) on n3
XMsb32 xb32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band2 switch x4: x to vss when the bit is 1
XMpb32 xb32 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band2 pull-up x4: x to vdd when the bit is 0
XMvb33 xb33 n3 xb33 vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=16 mult=16 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ band3 varactors, 8 pair(s) on n3
XMsb33 xb33 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band3 switch x8: x to vss when the bit is 1
XMpb33 xb33 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ band3 pull-up x8: x to vdd when the bit is 0
* ---- fine bank on n1: unit one 0.42/0.5 varactor; switch and pull-up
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
Cwn1 n1 vss {wire*385f} $ * estimate
Cwn2 n2 vss {wire*385f} $ * estimate
Cwn3 n3 vss {wire*385f} $ * estimate
Cwvv vv vss 20f $ * estimate
* ---- output buffer from n3: TDC chain input, divider, retime clock and outbuf input
* ---- (~30 fF) and 15 fF of wire: ~45 fF, edges <= 60 ps at slow
* ---- stage 1 on vdd, AC-coupled from n3 and held at its own trip point, so it
* ---- switches near the middle of n3's swing whatever vv is
XCo1 n3 g1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ ~165 fF coupling: the trip point leaves vv
XRo1 o1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ ~29 kohm DC restore: g1's mean at o1's mean; linear, unlike xhigh_po
XMo1n o1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stage 1 n
XMo1p o1 g1 e1 vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ stage 1 p: 2.6 n, the switch's drop made up
XMo1e e1 stp vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ stage 1 supply switch, 2 x its p: off while the ring is stopped
XMo1k o1 stp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring stopped: o1 and g1 low, out rests at vdd
* ---- stop detect from vbp: en low puts vbp at vdd and stops the ring
XMrp run vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one header unit: run high while the bias runs
XMrn run vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, a few uA: run low with vbp at vdd
XMsn stp run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stp = not run
XMsp stp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stp = not run
* ---- stage 2
XMo2n out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stage 2 on vdd: ~45 fF with edges < 60 ps at slow
XMo2p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ stage 2, p = 1.9 n: edges matched at slow
Cwo1 o1 vss 2f $ * estimate
.ends dco
