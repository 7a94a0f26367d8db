* tdc: Olispan time-to-digital converter (Olispan architecture, section
* "Analog blocks", row tdc; design reviews R4, R9, R11 and, of the first
* landing, F2 and F8; the contract is in "Olispan block interfaces").
*
* Ports: ref in en q0..q(N-1) vdd vss. `in` is the DCO. At each ref rising
* edge q_i = in(t_ref - i*tau), true polarity (q0 nearest `in`), held by an
* SR latch until the next ref rising edge. en low stops the chain.
*
* Structure. This head is written by hand. The chain of tap instances below
* it (and the q port lists) are written by benches/tdc_gen.py from N.
*  - head: na = NAND3(in, en, g); pre-inverter pa; stage C0 drives d0.
*  - tap i (subcircuit tdc_tap): chain stage d(i) -> d(i+1) and a flop
*    (StrongARM + NAND SR latch) comparing d(i) (+) with d(i+1) (-); its
*    output qp is high when d(i) was high. d(j) has in's polarity for odd j,
*    so q_i is the tap's qp for odd i and its qn for even i: true polarity.
*    The differential crossing of d(i), d(i+1) makes every tap one mean
*    inverter delay (rise/fall asymmetry cancels).
*  - chain nodes d0..d(N+1) stay at this level (probe v(xtdc.d10));
*    tdc_end terminates d(N) like a tap node.
*  - sampling clock: ref -> trunk inverter r1 (at the head) -> trunk wire
*    along the chain (RwT/CwT) -> four drivers whose outputs meet one clock
*    spine running along the taps, c0..cN, one Rw/Cw segment a tap (inside
*    tdc_tap). The drivers sit at the quarter centres (spine nodes ck0..ck3)
*    so each drives +-N/8 taps of spine; shorted outputs average their delays.
*  - gating (F2): g = ref, delayed by the spine and three inverters, inverted.
*    The chain carries the DCO while ref is low; g falls a stop delay after
*    ref rises (after the flops' clock plus their decision, with margin at
*    slow), na is held high and the chain drains and stops. The chain
*    restarts when ref falls, ~10 ns before the next sample in the loop;
*    the edges then cross the whole chain within ~3 ns at slow.
*
* Wire estimates (Cw*, Rw*; removed once drawn), from a tap pitch of 5 um
* along the chain (a tap is 19 devices, about a flip-flop's area, laid as a
* column 5 um wide; N = 88 taps make 440 um):
*  - chain node: 1 fF (~8 um of met1 to the next stage and two flop inputs)
*  - spine: met3 0.8 um wide (0.047 ohm/sq): 0.3 ohm and 1 fF a tap
*    (area and fringe over the taps' lower metal, plus the stub to the flop)
*  - trunk: met2 0.28 um wide (0.125 ohm/sq), 0.1 fF/um, r1 at the head,
*    drivers at 55, 165, 275 and 385 um (taps 11, 33, 55, 77 of N = 88)
* The trunk values are for N = 88; benches/tdc_gen.py refuses another N
* until they are revised.
*
* Devices: sizes in um; junctions ad=as=w*0.29, pd=ps=2*(w+0.29) (0.29 um
* diffusion); every m=K also carries mult=K (the kit's mismatch follows mult).
*
* Schematic figures, bench tdc, nominal (tt / slow / fast): tap 25.5 / 33.2 /
* 19.8 ps, span 2.25 / 2.92 / 1.745 ns; ref pin to flop clock 0.21 / 0.26 /
* 0.17 ns, spine skew 0.13 ps; stop delay 0.57 / 0.75 / 0.44 ns; q valid
* <= 0.60 ns at slow, a metastable tap up to 1.38 ns; in pin 3.4 fF, ref pin
* 9.4 fF; 2.08 mW at tt, 1 GHz, ref 50 MHz. INL fundamental with mismatch is
* over budget (note tdc-inl-mismatch).

* ---- one tap: chain stage + StrongARM + SR latch, one tap pitch of wire
* a: chain node d(i) (stage input, flop +); y: d(i+1) (stage output, flop -)
* cki/cko: clock spine before and after this tap's segment; the flop is
* clocked from cko. qp is high when a was high at the clock's rising edge.
.subckt tdc_tap a y cki cko qp qn vdd vss
XMCN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ chain n: 1.68 for tau <= 35 ps at slow (note tdc-tap-delay); lvt for speed
XMCP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ chain p: 2x n, near-equal edges
CwY y vss 1f $ * estimate: chain node wire, 1 fF
RwCk cki cko 0.3 $ * estimate: spine, met3 0.8 um x 5 um
CwCk cko vss 1f $ * estimate: spine segment and the stub to this flop
XMT t cko vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tail: 1.26 for fast evaluation and regeneration (note tdc-t-valid)
XMIa x1 a t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input +: minimum, it loads the chain
XMIb x2 y t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input -: minimum, it loads the chain
XMXa o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross n: 2x minimum shortens metastable settling
XMXb o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross n, as XMXa
XMYa o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross p: as the cross n
XMYb o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross p, as XMYa
XMRa o1 cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge: minimum, ref low lasts ns
XMRb o2 cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, as XMRa
* SR latch: qp = NAND(o1, qn), qn = NAND(o2, qp); holds while o1 = o2 = 1
XMSa qp o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR p: 0.84, q rises ~0.1 ns after o1 into ~5 fF
XMSb qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR p, as XMSa (symmetric latch)
XMSc qp o1 s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SR n: stacked 0.64, q falls ~0.1 ns after the other side rises
XMSd s1 qn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SR n, as XMSc
XMSe qn o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR p, as XMSa
XMSf qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR p, as XMSa
XMSg qn o2 s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SR n, as XMSc
XMSh s2 qp vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SR n, as XMSc
.ends tdc_tap

* ---- end of the chain: loads d(N) as a tap node is loaded
.subckt tdc_end a y vdd vss
XMCN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ terminating stage: the next stage's load on d(N), chain size
XMCP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ terminating stage p, chain size
XMD vdd a vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy flop input: d(N) has one real flop
.ends tdc_end

* ---- the TDC; its q port lines are written by benches/tdc_gen.py
.subckt tdc ref in en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87
+ vdd vss
* ---- head: na = NAND3(in, en, g); `in` on the top n (next to na) for speed
XMHN1 na in nh1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ in pin ~3.4 fF (limit 10); drives the pre-inverter
XMHN2 nh1 en nh2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ en: on while running, 2x so the three-stack pulls down like a two-stack of 1.26
XMHN3 nh2 g vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ g: as XMHN2
XMHP1 na in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ in pin ~3.4 fF (limit 10)
XMHP2 na en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ en low holds na high: chain stopped (power-down)
XMHP3 na g vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ g low holds na high: the chain stops a stop delay after ref rises
CwNa na vss 1f $ * estimate
* ---- pre-inverter: gives C0 an input edge like a chain node's (same load)
XMPN pa na vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ chain size
XMPP pa na vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ chain size
XMDPa vdd pa vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy flop inputs: pa loaded like a tap node
CwPa pa vss 1f $ * estimate
* ---- C0: drives d0, the first tap's + input
XMC0N d0 pa vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ chain size
XMC0P d0 pa vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ chain size
XMDD0 vdd d0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy flop input: d0 has one real flop
CwD0 d0 vss 1f $ * estimate
* ---- sampling clock: trunk inverter at the head, trunk wire, four drivers
XMRN1 r1 ref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ref pin ~9.4 fF (limit 30); fan-out ~5 to the drivers and trunk wire
XMRP1 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x n
CwR1 r1 vss 2f $ * estimate: trunk inverter output and its stub
RwT0 r1 rt0 24.5 $ * estimate: trunk, 55 um of met2 0.28 um
CwT0 rt0 vss 5.5f $ * estimate: 55 um at 0.1 fF/um
RwT1 rt0 rt1 49 $ * estimate: trunk, 110 um
CwT1 rt1 vss 11f $ * estimate: 110 um
RwT2 rt1 rt2 49 $ * estimate: trunk, 110 um
CwT2 rt2 vss 11f $ * estimate: 110 um
RwT3 rt2 rt3 49 $ * estimate: trunk, 110 um
CwT3 rt3 vss 11f $ * estimate: 110 um
XMBN0 ck0 rt0 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver: a quarter of the spine (22 flops ~3 fF each + 22 fF wire), fan-out ~5
XMBP0 ck0 rt0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x n
XMBN1 ck1 rt1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver, as XMBN0
XMBP1 ck1 rt1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver, as XMBP0
XMBN2 ck2 rt2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver, as XMBN0
XMBP2 ck2 rt2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver, as XMBP0
XMBN3 ck3 rt3 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver, as XMBN0
XMBP3 ck3 rt3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver, as XMBP0
* ---- gate: c0 (spine at the head) -> ga -> gb -> g; g falls a stop delay
* after ref rises (long channels set the delay; they track the flops' speed)
XMGAN ga c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay: long channel, small gate load on the spine end
XMGAP ga c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay p
XMGBN gb ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay: long channel
XMGBP gb ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay p
XMGCN g gb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ g driver: the NAND3's g gates (~6 fF), sharp edge
XMGCP g gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
CwG g vss 1f $ * estimate
* ---- chain of taps (written by benches/tdc_gen.py; edit N there)
* N = 88 taps: xt<i> d(i) d(i+1) c(i) c(i+1) qp qn; drivers on c11 = ck0, c33 = ck1, c55 = ck2, c77 = ck3
xt0 d0 d1 c0 c1 qx0 q0 vdd vss tdc_tap
xt1 d1 d2 c1 c2 q1 qx1 vdd vss tdc_tap
xt2 d2 d3 c2 c3 qx2 q2 vdd vss tdc_tap
xt3 d3 d4 c3 c4 q3 qx3 vdd vss tdc_tap
xt4 d4 d5 c4 c5 qx4 q4 vdd vss tdc_tap
xt5 d5 d6 c5 c6 q5 qx5 vdd vss tdc_tap
xt6 d6 d7 c6 c7 qx6 q6 vdd vss tdc_tap
xt7 d7 d8 c7 c8 q7 qx7 vdd vss tdc_tap
xt8 d8 d9 c8 c9 qx8 q8 vdd vss tdc_tap
xt9 d9 d10 c9 c10 q9 qx9 vdd vss tdc_tap
xt10 d10 d11 c10 ck0 qx10 q10 vdd vss tdc_tap
xt11 d11 d12 ck0 c12 q11 qx11 vdd vss tdc_tap
xt12 d12 d13 c12 c13 qx12 q12 vdd vss tdc_tap
xt13 d13 d14 c13 c14 q13 qx13 vdd vss tdc_tap
xt14 d14 d15 c14 c15 qx14 q14 vdd vss tdc_tap
xt15 d15 d16 c15 c16 q15 qx15 vdd vss tdc_tap
xt16 d16 d17 c16 c17 qx16 q16 vdd vss tdc_tap
xt17 d17 d18 c17 c18 q17 qx17 vdd vss tdc_tap
xt18 d18 d19 c18 c19 qx18 q18 vdd vss tdc_tap
xt19 d19 d20 c19 c20 q19 qx19 vdd vss tdc_tap
xt20 d20 d21 c20 c21 qx20 q20 vdd vss tdc_tap
xt21 d21 d22 c21 c22 q21 qx21 vdd vss tdc_tap
xt22 d22 d23 c22 c23 qx22 q22 vdd vss tdc_tap
xt23 d23 d24 c23 c24 q23 qx23 vdd vss tdc_tap
xt24 d24 d25 c24 c25 qx24 q24 vdd vss tdc_tap
xt25 d25 d26 c25 c26 q25 qx25 vdd vss tdc_tap
xt26 d26 d27 c26 c27 qx26 q26 vdd vss tdc_tap
xt27 d27 d28 c27 c28 q27 qx27 vdd vss tdc_tap
xt28 d28 d29 c28 c29 qx28 q28 vdd vss tdc_tap
xt29 d29 d30 c29 c30 q29 qx29 vdd vss tdc_tap
xt30 d30 d31 c30 c31 qx30 q30 vdd vss tdc_tap
xt31 d31 d32 c31 c32 q31 qx31 vdd vss tdc_tap
xt32 d32 d33 c32 ck1 qx32 q32 vdd vss tdc_tap
xt33 d33 d34 ck1 c34 q33 qx33 vdd vss tdc_tap
xt34 d34 d35 c34 c35 qx34 q34 vdd vss tdc_tap
xt35 d35 d36 c35 c36 q35 qx35 vdd vss tdc_tap
xt36 d36 d37 c36 c37 qx36 q36 vdd vss tdc_tap
xt37 d37 d38 c37 c38 q37 qx37 vdd vss tdc_tap
xt38 d38 d39 c38 c39 qx38 q38 vdd vss tdc_tap
xt39 d39 d40 c39 c40 q39 qx39 vdd vss tdc_tap
xt40 d40 d41 c40 c41 qx40 q40 vdd vss tdc_tap
xt41 d41 d42 c41 c42 q41 qx41 vdd vss tdc_tap
xt42 d42 d43 c42 c43 qx42 q42 vdd vss tdc_tap
xt43 d43 d44 c43 c44 q43 qx43 vdd vss tdc_tap
xt44 d44 d45 c44 c45 qx44 q44 vdd vss tdc_tap
xt45 d45 d46 c45 c46 q45 qx45 vdd vss tdc_tap
xt46 d46 d47 c46 c47 qx46 q46 vdd vss tdc_tap
xt47 d47 d48 c47 c48 q47 qx47 vdd vss tdc_tap
xt48 d48 d49 c48 c49 qx48 q48 vdd vss tdc_tap
xt49 d49 d50 c49 c50 q49 qx49 vdd vss tdc_tap
xt50 d50 d51 c50 c51 qx50 q50 vdd vss tdc_tap
xt51 d51 d52 c51 c52 q51 qx51 vdd vss tdc_tap
xt52 d52 d53 c52 c53 qx52 q52 vdd vss tdc_tap
xt53 d53 d54 c53 c54 q53 qx53 vdd vss tdc_tap
xt54 d54 d55 c54 ck2 qx54 q54 vdd vss tdc_tap
xt55 d55 d56 ck2 c56 q55 qx55 vdd vss tdc_tap
xt56 d56 d57 c56 c57 qx56 q56 vdd vss tdc_tap
xt57 d57 d58 c57 c58 q57 qx57 vdd vss tdc_tap
xt58 d58 d59 c58 c59 qx58 q58 vdd vss tdc_tap
xt59 d59 d60 c59 c60 q59 qx59 vdd vss tdc_tap
xt60 d60 d61 c60 c61 qx60 q60 vdd vss tdc_tap
xt61 d61 d62 c61 c62 q61 qx61 vdd vss tdc_tap
xt62 d62 d63 c62 c63 qx62 q62 vdd vss tdc_tap
xt63 d63 d64 c63 c64 q63 qx63 vdd vss tdc_tap
xt64 d64 d65 c64 c65 qx64 q64 vdd vss tdc_tap
xt65 d65 d66 c65 c66 q65 qx65 vdd vss tdc_tap
xt66 d66 d67 c66 c67 qx66 q66 vdd vss tdc_tap
xt67 d67 d68 c67 c68 q67 qx67 vdd vss tdc_tap
xt68 d68 d69 c68 c69 qx68 q68 vdd vss tdc_tap
xt69 d69 d70 c69 c70 q69 qx69 vdd vss tdc_tap
xt70 d70 d71 c70 c71 qx70 q70 vdd vss tdc_tap
xt71 d71 d72 c71 c72 q71 qx71 vdd vss tdc_tap
xt72 d72 d73 c72 c73 qx72 q72 vdd vss tdc_tap
xt73 d73 d74 c73 c74 q73 qx73 vdd vss tdc_tap
xt74 d74 d75 c74 c75 qx74 q74 vdd vss tdc_tap
xt75 d75 d76 c75 c76 q75 qx75 vdd vss tdc_tap
xt76 d76 d77 c76 ck3 qx76 q76 vdd vss tdc_tap
xt77 d77 d78 ck3 c78 q77 qx77 vdd vss tdc_tap
xt78 d78 d79 c78 c79 qx78 q78 vdd vss tdc_tap
xt79 d79 d80 c79 c80 q79 qx79 vdd vss tdc_tap
xt80 d80 d81 c80 c81 qx80 q80 vdd vss tdc_tap
xt81 d81 d82 c81 c82 q81 qx81 vdd vss tdc_tap
xt82 d82 d83 c82 c83 qx82 q82 vdd vss tdc_tap
xt83 d83 d84 c83 c84 q83 qx83 vdd vss tdc_tap
xt84 d84 d85 c84 c85 qx84 q84 vdd vss tdc_tap
xt85 d85 d86 c85 c86 q85 qx85 vdd vss tdc_tap
xt86 d86 d87 c86 c87 qx86 q86 vdd vss tdc_tap
xt87 d87 d88 c87 c88 q87 qx87 vdd vss tdc_tap
xend d88 d89 vdd vss tdc_end
* ---- end of the chain of taps
.ends tdc
