* refbuf: Olispan reference buffer (architecture "Analog blocks", R9).
* ref_in (50 MHz sine 0.6-1.8 Vpp around vdd/2, or square, through 50 ohm)
* -> 6T Schmitt inverter (sn; 0.5 pF on its n-stack node xn) -> inverter
* (a, the dither node) -> pre-driver (b) -> driver -> ref. Non-inverting:
* ref rises when ref_in rises. Thresholds at tt ~vdd/2 +0.12 V and -0.18 V.
* dith1:dith0 (binary, from kit buffers) switch gate loads onto node a
* through transmission gates (F14): delay = d * tau_d, tau_d = 16.0 / 20.4 /
* 12.4 ps at tt / slow / fast = 0.63 / 0.61 / 0.63 TDC tap (bench refbuf,
* schematic, tap measured in the same run; plan 0.5-0.7).
* ref drives the TDC ref pin (9.4 fF measured), retime d and ~10 fF of
* wire; the driver keeps its margin for 55 fF (TDC ref pin limit 30 fF).
* Sizes in um; w is the total width (nf fingers); junctions
* ad=as=w*0.29 and pd=ps=nf*2*(w/nf+0.29): 0.29 um extension per finger.
.subckt refbuf ref_in dith0 dith1 ref vdd vss
* --- Schmitt inverter. Only the rising ref_in edge times the loop; it
* fires when MN2's gate-source voltage (ref_in - xn) reaches its threshold,
* so xn carries a MIM cap (kT/C) and the stack is long and wide (flicker).
* The p stack is wide so that both thresholds sit inside a 0.6 Vpp sine at
* every corner (the n stack is the stronger one at equal size).
XMN1 xn ref_in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ input stack: 10/0.3, area for flicker, gm for white noise
XMN2 sn ref_in xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ input stack, same as MN1
XMN3 vdd sn xn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ feedback: upper threshold ~vdd/2+0.12 V; recharges CX within a half cycle
XMP1 xp ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ input stack, 6.4x n: lifts the lower threshold to ~vdd/2-0.18 V
XMP2 sn ref_in xp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ input stack, same as MP1
XMP3 vss sn xp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback: weak, lower threshold; long for flicker
XCX xn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF: kT/C at the deciding node xn
* --- inverter driving the dither node a: its drive sets tau_d = 0.69*R*Cstep
XMN4 a sn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ drive of node a: its R sets tau_d = 0.69*R*Cstep
XMP4 a sn vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 2x n: the rising edge of a carries the dither
* --- dither load on node a (F14). Each bit switches a gate load onto a
* through a transmission gate: the n and p switches together pass a's whole
* swing, so the load follows a to both rails at every corner (an n switch
* alone let it lag from ~vdd-Vtn, near b's threshold: 0.47 tap at tt).
* The load is the gates of an n/p pair, like the next chain stage's input
* in the TDC, so the step tracks the tap over the FET corner; a MIM load
* (its cap corner independent of the FET's) gave 0.48-0.75 tap over ss/ff
* x cap low/high in scratch runs (note refbuf-dither-tgate). Off, a keeper holds the load at vdd; the
* logic changes the code at ckr, while a is high, so a switch turning on
* sees no charge to share (ref moves < 0.1 mV, bench refbuf).
* Bit 1 is two copies of bit 0 (m=2 mult=2): binary weight 2.
XMI0N d0b dith0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter: dith0's complement for the p switch; minimum, static
XMI0P d0b dith0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMI1N d1b dith1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter for dith1, as for dith0
XMI1P d1b dith1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMS0N a dith0 c0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch n: Ron*C well below a's edge, conducts over the lower swing
XMS0P a d0b c0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch p: carries the load from ~vdd/2 to vdd, where the n switch fades
XMK0 c0 dith0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: holds the off load at vdd (a's level when the code changes); minimum
XMC0N vss c0 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ gate load n, ~7 fF: with MC0P sets tau_d ~0.6 tap (1.7 um from a sweep of 1.2-1.7)
XMC0P vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ gate load p, as MC0N: n+p like an inverter's input, flat over the swing
XMS1N a dith1 c1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two unit switches n: binary weight 2
XMS1P a d1b c1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two unit switches p
XMK1 c1 dith1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two unit keepers: c1's parasitics exactly twice c0's
XMC1N vss c1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 nf=1 m=2 mult=2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two unit gate loads n
XMC1P vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.5 nf=1 m=2 mult=2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two unit gate loads p
* --- pre-driver
XMN5 b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out ~3 to the driver
XMP5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2x n
* --- driver: sized for 55 fF (TDC ref pin limit 30 + retime 5 + wire 20)
* with edges <= 60 ps at slow; the loop's load is ~22 fF
XMN6 ref b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 12 um: 55 fF in < 60 ps at slow
XMP6 ref b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 24 um, 2x n for equal edges
* --- wire-load estimates
Cwsn sn vss 1f $ * estimate
Cwa a vss 1.5f $ * estimate
Cwb b vss 1f $ * estimate
Cwref ref vss 1f $ * estimate
Cwc0 c0 vss 0.3f $ * estimate
Cwc1 c1 vss 0.6f $ * estimate
.ends refbuf
