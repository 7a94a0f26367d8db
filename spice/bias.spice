* bias: header gate voltage vbp for the DCO's light starving (Olispan)
* Ports (docs/blocks.md): en vbp vdd vss
* A diode-connected PMOS (vdd to vbp) carries I = vbp / R through a kit xhigh_po
* resistor to vss: vbp = vdd - |Vgs|, about 0.17 V at tt (0.17-0.18 V at slow and fast), so the header legs
* (gate at vbp) starve the ring lightly. vbp falls where the PMOS is slow (ss, low
* vdd) and rises where it is fast (ff, high vdd), a first-order corner correction;
* the resistor's negative temperature coefficient helps at 125 C.
* en low: the resistor's path opens and a PMOS pulls vbp to vdd: every header leg
* off, the ring stops. I ~ 23 uA at tt (~0.04 mW).
.subckt bias en vbp vdd vss
Md vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ diode: W/L sets |Vgs| ~1.6 V at 23 uA; L=1 for flicker and matching
XR vbp r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.3 $ ~7.5 kohm: sets the bias current with vbp
Men r1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, ~0.3 kohm << R
Mpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low: vbp to vdd, legs off
Cwvbp vbp vss 10f $ * estimate
.ends bias
