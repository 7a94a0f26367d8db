* outbuf: tapered CMOS output buffer, non-inverting, into 200 fF (Olispan)
* Ports (docs/blocks.md): in out vdd vss
* Two inverters, taper ~5: input ~16 fF on the DCO's out, edges < 100 ps into 200 fF.
* p = 2.3 n in both stages so rise and fall match (duty shift).
.subckt outbuf in out vdd vss
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ stage 1: ~16 fF input load on the DCO
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage 1, p = 2.9 n: raises its threshold to offset stage 2's duty shift
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ stage 2: 200 fF in < 100 ps at slow
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ stage 2, p = 2.8 n: the rising edge into 200 fF < 100 ps at slow
Cwmid mid vss 3f $ * estimate
.ends outbuf
