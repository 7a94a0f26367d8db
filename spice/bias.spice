* bias: header gate voltage vbp for the DCO's starving (Olispan)
* Ports (docs/blocks.md): en vbp vdd vss
* Plan: Olispan architecture, section "Analog blocks", rows bias and dco (F5).
* Constant-gm (beta-multiplier) bias whose PMOS diode is a replica of two DCO
* header units (4 um x 0.5 um each): a header leg in saturation carries
* (its units / 2) x I. I = 2/(un Cox (W/L)n1 R^2) (1 - 1/sqrt(4))^2 with
* R a kit xhigh_po resistor: I rises where the mobility falls (hot), so the ring
* speed over process and temperature varies less than with a vdd-referenced
* bias (header-0 frequency within ~8% over tt, slow, fast against ~25%).
* vbp ~0.6 V at tt; 70 uA from vdd in all (two branches and start-up), 0.13 mW.
* en low: the resistor's path opens, a PMOS pulls vbp to vdd (every header leg
* off, the ring stops) and the start-up path is cut. en high: the start-up
* device pulls vbp down until the loop conducts, then turns off.
* Junctions: ad=as=w*0.29, pd=ps=2*(w+0.29); sizes in um.
.subckt bias en vbp vdd vss
XMp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode: replica of two header units (same W and L), vbp tracks the header's own PMOS
XMp2 na vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of MP1 into the NMOS pair
XMn1 na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beta multiplier diode; L = 1 for output resistance and matching
XMn2 vbp na ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x MN1: the loop's gain of 1/2 at the operating point
XR ns r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2 $ ~3 kohm: sets I with MN1's beta
XMen r1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, ~0.1 kohm << R
XMpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low: vbp to vdd, legs off
XMsl s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up: weak pull-up on s (~1 uA)
XMsn s na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up: s low once na conducts
XMs1 vbp s se vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up: pulls vbp down while s is high
XMs2 se en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up cut while en is low
XCbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~2 pF PMOS capacitor, vbp to vdd: holds vbp against the kicks of the header legs' gate-drain capacitance and makes vbp follow vdd
Cwvbp vbp vss 10f $ * estimate
.ends bias
