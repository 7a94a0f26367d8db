* refbuf: Olispan reference buffer
* ref_in (sine or square, through 50 ohm) -> 6T Schmitt inverter (sn;
* MIM cap on its n-stack node xn) -> two-inverter buffer (s1, s2) ->
* inverter (a, the dither node) -> pre-driver (b) -> driver -> ref.
* Non-inverting: ref rises when ref_in rises.
* Dither: dith1:dith0 (binary, from kit buffers) switch transmission
* gates onto a, each gate its own load; the rising edge of a carries the step.
* ref drives the TDC ref pin, retime d and wire.
* Sizes in um; w is the total width (nf fingers); junctions
* ad=as=w*0.29 and pd=ps=nf*2*(w/nf+0.29): 0.29 um extension per finger.
.subckt refbuf ref_in dith0 dith1 ref vdd vss
* --- Schmitt inverter
* The rising ref_in edge times the loop: it fires when MN2's gate-source
* voltage (ref_in - xn) reaches its threshold, so xn carries a MIM cap
* (kT/C) and the n stack is long and wide (flicker). The p stack is wide
* so that both thresholds sit inside a small sine at every corner.
XMN1 xn ref_in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ input stack: area for flicker, gm for white noise
XMN2 sn ref_in xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ input stack, same as MN1
XMN3 vdd sn xn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ feedback: upper threshold; recharges CX within a half cycle
XMP1 xp ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ input stack, 6.4x n: lifts the lower threshold
XMP2 sn ref_in xp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ input stack, same as MP1
XMP3 vss sn xp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback: weak, lower threshold; long for flicker
XCX xn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ kT/C at the deciding node xn
* --- buffer: a sharp edge into a's inverter
* sn falls with ref_in's slope, which the TDC tap does not follow
XMB1N s1 sn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate load on sn
XMB1P s1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4x n: high threshold, s1 rises early in sn's fall
XMB2N s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong n: low threshold, s2 falls early; drives a's inverter
XMB2P s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak p: s2's rise is not timed
* --- inverter driving the dither node a
XMN4 a s2 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ falls a between edges
XMP4 a s2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 2x n: its drive and the switched load set the step
* --- dither load on a
* Each bit closes a transmission gate from a to a small node c; the load
* is the switches' own channel and junctions, transistor capacitance as
* the TDC tap's load is, so the step follows the corner as the tap does
* (a gate load behind the switch grew faster than the tap at ff and hot).
* Two local inverters a bit drive the switch gates, so a's edge coupled
* through the switches cannot move them and the dither pins' source does
* not set the step. Off, a keeper holds c at vdd; the logic changes the
* code while a is high, so a switch turning on shares no charge.
* Bit 1 is two copies of bit 0 (m=2 mult=2).
XMI0N d0b dith0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter: p switch gate, held stiff during a's edge
XMI0P d0b dith0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XMT0N d0t d0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter: n switch gate, as stiff
XMT0P d0t d0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XMS0N a d0t c0 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.15 nf=1 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ switch n: its channel and junctions are the load; width sets the step
XMS0P a d0b c0 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 nf=1 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ switch p, as wide: the pair loads a over its whole swing
XMK0 c0 d0t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: holds the off node at vdd (a's level when the code changes); minimum
XMI1N d1b dith1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter (two units): p switch gate, held stiff during a's edge
XMI1P d1b dith1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XMT1N d1t d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter (two units): n switch gate, as stiff
XMT1P d1t d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XMS1N a d1t c1 vss sky130_fd_pr__nfet_01v8 w=7.1 l=0.15 nf=1 m=2 mult=2 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ switch n (two units): its channel and junctions are the load; width sets the step
XMS1P a d1b c1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 nf=1 m=2 mult=2 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ switch p (two units), as wide: the pair loads a over its whole swing
XMK1 c1 d1t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (two units): holds the off node at vdd (a's level when the code changes); minimum
* --- pre-driver
XMN5 b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out ~3 to the driver
XMP5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2x n
* --- driver: sized for 55 fF (TDC ref pin limit 30 + retime 5 + wire 20)
XMN6 ref b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 55 fF with edges <= 60 ps at slow
XMP6 ref b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 2x n for equal edges
* --- wire-load estimates
Cwsn sn vss 1f $ * estimate
Cws1 s1 vss 0.5f $ * estimate
Cws2 s2 vss 0.5f $ * estimate
Cwa a vss 1.5f $ * estimate
Cwb b vss 1f $ * estimate
Cwref ref vss 1f $ * estimate
Cwc0 c0 vss 0.3f $ * estimate
Cwc1 c1 vss 0.6f $ * estimate
.ends refbuf
