* bias: header gate voltage for the DCO (Olispan)
* Ports (docs/blocks.md): en vbp vdd vss
* A Vgs/R reference: MN1 works at the current density where its Vgs barely
* moves with temperature, R (P+ poly, slightly rising hot) sets the current
* from it, so the header current falls a little as it warms and cancels the
* starved ring's own rise at a fixed current. vbp comes from a replica of two
* header units behind a replica of their source switch, so a leg carries
* (its units / 2) x the output branch's current.
* en low: R's path opens, both gates go to vdd, every leg is off.
* Start-up: a weak pull-up holds s high until node a conducts; s high pulls
* ya down, which starts the core.
* Junctions: ad=as=w*0.29, pd=ps=2*(w+0.29); sizes in um.
.subckt bias en vbp vdd vss
* ---- core: I = Vgs(MN1) / R
XMpa ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core mirror diode: low Vt for headroom above a
XMpb x ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core mirror into MN1
XMn1 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ zero-tempco density at 32 uA (oltable ztc --dev nfet_01v8_lvt --l 2 --id 32u); L = 2 for output resistance
XMn2 ya x a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower onto R: wide, so x stays low enough for MPb
XR a rm vss sky130_fd_pr__res_high_po w=0.69 l=23 $ P+ poly, low tempco
XRd rm r1 vss sky130_fd_pr__res_generic_nd w=0.5 l=45 $ N+ diffusion, rising hot: with R's share, sets the current's fall hot
XMen r1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, small against R
XCx x vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~1.7 pF: the core loop's dominant pole, with margin at 1.89 V hot
* ---- output: replica of two header units and their switch
XMn3 vbp a vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of MN1: the output current
XMsr sr vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica of two units' source switch, always on
XMp1 vbp vbp sr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of two header units (same W and L)
* ---- enable and start-up
XMpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low: vbp to vdd, legs off
XMpu2 ya en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low: core mirror off
XMsl s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up: weak pull-up on s
XMsn s a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up: s low once a conducts
XMs1 ya s se vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up: pulls ya down while s is high
XMs2 se en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up cut while en is low
XCbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~2 pF PMOS capacitor, vbp to vdd: vbp follows vdd
Cwvbp vbp vss 10f $ * estimate
.ends bias
