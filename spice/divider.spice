* divider: Olispan programmable divider, M = mod[4:0] = 8..31
* Vaucher-style modular chain of four 2/3 cells in TSPC logic, with range
* extension on mod4 (M = 16..31 with mod4 = 1; M = 8..15 with mod4 = 0:
* those words have mod3 = 1, which the three-cell chain ignores).
*
* Ports: in mod0 mod1 mod2 mod3 mod4 out vdd vss
*   in    DCO clock (counted on rising edges), 600 MHz .. 1.35 GHz.
*   out   rises once every M input periods and stays high 2 input periods
*         (low M-2); its rising edge comes a fixed delay after one input
*         rising edge, in every mode.
*   mod   the modulus word, from the logic through kit buffers.
*
* WHICH COUNT A WORD SETS (a one-word pipeline):
*   A word written t ns after out rising edge k sets the length of the
*   count that STARTS at out edge k+1 (from out edge k+1 to k+2): the NEXT
*   count, not the one in progress. The count in progress (from out edge
*   k to k+1) was read just before out edge k. The chain reads each word
*   late in the count in progress: mod2, mod3 and mod4 at input edge E-3,
*   mod1 at E-1 and mod0 at E, where E is the input rising edge that
*   launches the next out edge.
* SAFE WINDOW for t (out rising at the out pin, reaching 0.9 V, to the
* word settled at the mod pins, after the logic's kit buffer):
*   0 <= t <= 5*Tin - 0.3 ns     (Tin = input period; the worst case is a
*                                 count in progress of 8 or 9)
*   At 1.35 GHz that is 0 to 3.4 ns; at 600 MHz, 0 to 8.0 ns.
*   Measured (schematic): at 1.35 GHz, words reaching the pins 0.10 to
*   3.95 ns after out count right at slow and at fast, and 4.3 ns fails
*   at both corners. Words reaching the pins 0.10 to 0.16 ns after out
*   also count right at 600 MHz (tt, slow, fast, sf, fs). The logic's write
*   (within 1.5 ns, then a kit buf_2) reaches the pins 1.6 to 1.65 ns
*   after out.
* out timing: out rises 0.17 ns (fast), 0.23 ns (tt) or 0.31 ns (slow)
*   after the rising edge of in, the same in every mode. It stays high for
*   2 input periods and low for M-2.
* Speed (schematic): counts right to 1.55 GHz at slow (fails at 1.7 GHz)
*   and to 1.7 GHz (the highest tried) at fast. Power 0.28 mW at 1 GHz,
*   M = 20, tt.
* Pins: in ~2.4 fF (the charge of a rising edge, 1 GHz, tt); each mod pin
*   ~1.5-2 fF of gate; out is driven by an inverter (n 0.84 / p 1.68 um).
*
* How it counts.  Cell i (i = 0..3) has clock ck_i (ck_0 = in buffered,
* ck_1 = a0, ck_2 = a1, ck_3 = a2) and state bits a, b, c (cells 0-2: TSPC
* flops; cell 3 has a3 and c3 only and, with the x and m copies, static flops):
*   a+ = NOR(a, b)            a is the cell output f_o (next cell's clock)
*   b+ = a . mi . p           swallow one extra input period of the cell
*   c+ = a . mi               mo, the modulus output to cell i-1 (= mi of i-1)
* with mi_i = c_(i+1).  Cell 3 is the last cell; its swallow bit reads a
* copy x of mod3 and its mode bit a copy m of mod4, both sampled when a2
* falls (among others at input edge E-3, where cell 2 reads mod2; the
* samples taken at other a2 falls are never used), so that mod3/mod4 are
* read at the same edge as mod2 in both modes:
*   a3+ = NOR(a3, c3.(x + /m))     c3+ = a3 + c3./m
* With m = 0 cell 3 parks in (a3 = 0, c3 = 1): mi_2 = 1, the chain is three
* cells long (M = 8..15), and it leaves that state exactly as a four-cell
* frame would (range-extension fix, docs/notes/divider-extension.md).
* out: a static flop on the input clock, o+ = a0.c1 + c0, so out is high
* for the two input periods after c0 rises, at a fixed input edge.
*
* Devices: 229 MOSFETs and 8 Cw wire-load estimates (237 instances).

.subckt divider in mod0 mod1 mod2 mod3 mod4 out vdd vss

* ---------------- input buffer: sharp local clock, small pin load --------
XMib1n ckb0 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pin load ~3 fF; fanout 3 to the next inverter
XMib1p ckb0 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x n for equal edges
XMib2n ck0 ckb0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives cell 0 and the out flop clocks (~25 fF)
XMib2p ck0 ckb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x n for equal edges
Cwck0 ck0 vss 5f $ * estimate
Cwckb0 ckb0 vss 2f $ * estimate

* ================= cell 0 (clock ck0, up to 1.35 GHz) =====================
* --- FA0: a0+ = NOR(a0, b0); a0 clocks cell 1 ---
XMa0p1 xa0 ck0 na0p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-1 clock pmos next to x (no charge sharing into x), 3 in series: wide
XMa0p2 na0p2 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR pull-up, series
XMa0p3 na0p1 b0 na0p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NOR pull-up, series
XMa0n1 xa0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum
XMa0n2 xa0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, minimum
XMa0p4 ya0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 precharge
XMa0n3 ya0 xa0 na0n3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-2 evaluate, 2 in series: 1.5x, ck0 to a0 is half the one-period path ck0-a0-c1-FB0 (critical at slow)
XMa0n4 na0n3 ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-2 clock foot, as a0n3
XMa0p5 a0 ya0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage-3 pull-up: a0 drives ~25 fF of cell-1 clocks; its rise starts the critical path
XMa0n5 a0 ck0 na0n5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stage-3 clock, 2 in series
XMa0n6 na0n5 ya0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stage-3 pull-down
Cwa0 a0 vss 4f $ * estimate
* --- FB0: bb0+ = NAND3(a0, c1, mod0); b0 = /bb0 ---
XMb0p1 xb0 ck0 nb0p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-1 clock pmos next to x (no charge sharing into x): wide, xb0 must rise within the ck0 low phase after c1 falls
XMb0p2 nb0p1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, parallel: 2x minimum, c1 falls late in the ck0 low phase
XMb0p3 nb0p1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up (c1: the late input)
XMb0p4 nb0p1 mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XMb0n1 xb0 a0 nb0n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down, 3 in series
XMb0n2 nb0n1 c1 nb0n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ c1 arrives last: middle of the stack
XMb0n3 nb0n2 mod0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static bit at the foot
XMb0p5 yb0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 precharge
XMb0n4 yb0 xb0 nb0n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 evaluate
XMb0n5 nb0n4 ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 clock foot
XMb0p6 bb0 yb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3, light load
XMb0n6 bb0 ck0 nb0n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 clock
XMb0n7 nb0n6 yb0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 pull-down
XMb0in b0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to b0, light load
XMb0ip b0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* --- FC0: cb0+ = NAND2(a0, c1); c0 = /cb0 ---
XMc0p1 xc0 ck0 nc0p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-1 clock pmos next to x (no charge sharing into x): wide, as b0p1
XMc0p2 nc0p1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, parallel: 2x minimum, as b0p2
XMc0p3 nc0p1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up (c1: the late input)
XMc0n1 xc0 c1 nc0n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down, late input on top
XMc0n2 nc0n1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down
XMc0p5 yc0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 precharge
XMc0n4 yc0 xc0 nc0n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 evaluate
XMc0n5 nc0n4 ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 clock foot
XMc0p6 cb0 yc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3
XMc0n6 cb0 ck0 nc0n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 clock
XMc0n7 nc0n6 yc0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 pull-down
XMc0in c0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to c0 (out flop only)
XMc0ip c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* ================= cell 1 (clock a0, up to 675 MHz) =======================
* --- FA1: a1+ = NOR(a1, b1); a1 clocks cell 2 ---
XMa1p1 xa1 a0 na1p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMa1p2 na1p2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, series
XMa1p3 na1p1 b1 na1p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, series
XMa1n1 xa1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMa1n2 xa1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMa1p4 ya1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 precharge
XMa1n3 ya1 xa1 na1n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 evaluate
XMa1n4 na1n3 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 clock foot
XMa1p5 a1 ya1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-3: a1 drives cell-2 clocks (~12 fF)
XMa1n5 a1 a0 na1n5 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage-3 clock
XMa1n6 na1n5 ya1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage-3 pull-down
Cwa1 a1 vss 3f $ * estimate
* --- FB1: bb1+ = NAND3(a1, c2, mod1); b1 = /bb1 ---
XMb1p1 xb1 a0 nb1p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMb1p2 nb1p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb1p3 nb1p1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb1p4 nb1p1 mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb1n1 xb1 a1 nb1n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down, 3 in series
XMb1n2 nb1n1 c2 nb1n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down
XMb1n3 nb1n2 mod1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static bit at the foot
XMb1p5 yb1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 precharge
XMb1n4 yb1 xb1 nb1n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 evaluate
XMb1n5 nb1n4 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 clock foot
XMb1p6 bb1 yb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3
XMb1n6 bb1 a0 nb1n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 clock
XMb1n7 nb1n6 yb1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 pull-down
XMb1in b1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to b1
XMb1ip b1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* --- FC1: cb1+ = NAND2(a1, c2); c1 = /cb1 (critical: feeds cell 0 within one input period) ---
XMc1p1 xc1 a0 nc1p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMc1p2 nc1p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMc1p3 nc1p1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMc1n1 xc1 c2 nc1n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down
XMc1n2 nc1n1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-down
XMc1p5 yc1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 precharge
XMc1n4 yc1 xc1 nc1n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-2 evaluate: a0 to c1 is the other half of the critical path
XMc1n5 nc1n4 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-2 clock foot, as c1n4
XMc1p6 cb1 yc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stage-3 drives the c1 inverter: fast cb1 rise (c1 fall)
XMc1n6 cb1 a0 nc1n6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3 clock
XMc1n7 nc1n6 yc1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3 pull-down
XMc1in c1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ c1 drives FB0, FC0 and the out gate (~12 fF)
XMc1ip c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x n
Cwc1 c1 vss 2f $ * estimate

* ================= cell 2 (clock a1, up to 340 MHz) =======================
* --- FA2: a2+ = NOR(a2, b2); a2 clocks cell 3 ---
XMa2p1 xa2 a1 na2p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMa2p2 na2p2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, series
XMa2p3 na2p1 b2 na2p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, series
XMa2n1 xa2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMa2n2 xa2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMa2p4 ya2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage-2 precharge, slow cell: minimum
XMa2n3 ya2 xa2 na2n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 evaluate
XMa2n4 na2n3 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 clock foot
XMa2p5 a2 ya2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3: a2 clocks cell 3 (~8 fF)
XMa2n5 a2 a1 na2n5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 clock
XMa2n6 na2n5 ya2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 pull-down
Cwa2 a2 vss 2f $ * estimate
* --- FB2: bb2+ = NAND3(a2, c3, mod2); b2 = /bb2 ---
XMb2p1 xb2 a1 nb2p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMb2p2 nb2p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb2p3 nb2p1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb2p4 nb2p1 mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMb2n1 xb2 a2 nb2n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-down, 3 in series
XMb2n2 nb2n1 c3 nb2n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-down
XMb2n3 nb2n2 mod2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ static bit at the foot
XMb2p5 yb2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage-2 precharge
XMb2n4 yb2 xb2 nb2n4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 evaluate
XMb2n5 nb2n4 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 clock foot
XMb2p6 bb2 yb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3
XMb2n6 bb2 a1 nb2n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage-3 clock
XMb2n7 nb2n6 yb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage-3 pull-down
XMb2in b2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to b2
XMb2ip b2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* --- FC2: cb2+ = NAND2(a2, c3); c2 = /cb2 (mi of cell 1, clock of x and m) ---
XMc2p1 xc2 a1 nc2p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-1 clock pmos next to x (no charge sharing into x)
XMc2p2 nc2p1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMc2p3 nc2p1 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND pull-up
XMc2n1 xc2 c3 nc2n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-down
XMc2n2 nc2n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-down
XMc2p5 yc2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage-2 precharge
XMc2n4 yc2 xc2 nc2n4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 evaluate
XMc2n5 nc2n4 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 clock foot
XMc2p6 cb2 yc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3
XMc2n6 cb2 a1 nc2n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 clock
XMc2n7 nc2n6 yc2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-3 pull-down
XMc2in c2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ c2 drives FB1, FC1 data and the x, m clocks
XMc2ip c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x n
Cwc2 c2 vss 2f $ * estimate

* ================= cell 3 (clock a2, up to 170 MHz), last cell ============
* Static CMOS: its clock stays low for up to 12 input periods (20 ns at
* 600 MHz), too long for dynamic nodes (docs/notes/divider-cell3-static.md).
XMa2bn a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a2 complement for the four static flops (~6 fF)
XMa2bp a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* da = a3+ = NOR(a3, c3.(x + mb)), static
XMda1n da a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down a3, slow cell: minimum
XMda2n da c3 nda2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down c3 in series with
XMda3n nda2 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... x in parallel with
XMda4n nda2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... mb
XMda1p nda3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up a3 in series with
XMda2p da c3 nda3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ... c3 in parallel with
XMda3p nda4 x nda3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ... x in series
XMda4p da mb nda4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ... with mb
* --- fa3: static flop on a2 rising, a3 = da ---
XMfa3t1n da a2b fa3m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate n (open while a2 low)
XMfa3t1p da a2 fa3m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate p
XMfa3i1n fa3m2 fa3m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
XMfa3i1p fa3m2 fa3m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfa3k1p fa3k1 fa3m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (static hold), minimum
XMfa3k2p fa3m1 a2b fa3k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 high
XMfa3k2n fa3m1 a2 fa3k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 high
XMfa3k1n fa3k2 fa3m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, minimum
XMfa3t2n fa3m2 a2 fa3s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate n (open while a2 high)
XMfa3t2p fa3m2 a2b fa3s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate p
XMfa3i2n a3 fa3s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave inverter drives a3 (a few gates)
XMfa3i2p a3 fa3s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfa3k3p fa3k3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMfa3k4p fa3s1 a2 fa3k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 low
XMfa3k4n fa3s1 a2b fa3k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 low
XMfa3k3n fa3k4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
* dcn = /c3+ = NOR(a3, c3.mb), static
XMdc1n dcn a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down a3
XMdc2n dcn c3 ndc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down c3 in series with
XMdc3n ndc2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... mb
XMdc1p ndc3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up a3 in series with
XMdc2p dcn c3 ndc3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ... c3 in parallel with
XMdc3p dcn mb ndc3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ... mb
* --- fc3: static flop on a2 rising, cb3 = /c3 ---
XMfc3t1n dcn a2b fc3m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate n (open while a2 low)
XMfc3t1p dcn a2 fc3m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate p
XMfc3i1n fc3m2 fc3m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
XMfc3i1p fc3m2 fc3m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfc3k1p fc3k1 fc3m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (static hold), minimum
XMfc3k2p fc3m1 a2b fc3k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 high
XMfc3k2n fc3m1 a2 fc3k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 high
XMfc3k1n fc3k2 fc3m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, minimum
XMfc3t2n fc3m2 a2 fc3s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate n (open while a2 high)
XMfc3t2p fc3m2 a2b fc3s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate p
XMfc3i2n cb3 fc3s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave inverter drives cb3 (a few gates)
XMfc3i2p cb3 fc3s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfc3k3p fc3k3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMfc3k4p fc3s1 a2 fc3k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 low
XMfc3k4n fc3s1 a2b fc3k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2 low
XMfc3k3n fc3k4 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMk3in c3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to c3 (mi of cell 2)
XMk3ip c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* --- x = mod3 and m = mod4, sampled on a2 falling (at input edge E-3 in
* the last stretch of a count; see the header) ---
* --- fx: static flop on a2b rising, x = mod3 ---
XMfxt1n mod3 a2 fxm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate n (open while a2b low)
XMfxt1p mod3 a2b fxm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate p
XMfxi1n fxm2 fxm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
XMfxi1p fxm2 fxm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfxk1p fxk1 fxm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (static hold), minimum
XMfxk2p fxm1 a2 fxk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b high
XMfxk2n fxm1 a2b fxk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b high
XMfxk1n fxk2 fxm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, minimum
XMfxt2n fxm2 a2b fxs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate n (open while a2b high)
XMfxt2p fxm2 a2 fxs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate p
XMfxi2n x fxs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave inverter drives x (a few gates)
XMfxi2p x fxs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfxk3p fxk3 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMfxk4p fxs1 a2b fxk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b low
XMfxk4n fxs1 a2 fxk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b low
XMfxk3n fxk4 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
* --- fm: static flop on a2b rising, mq = mod4 ---
XMfmt1n mod4 a2 fmm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate n (open while a2b low)
XMfmt1p mod4 a2b fmm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate p
XMfmi1n fmm2 fmm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
XMfmi1p fmm2 fmm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfmk1p fmk1 fmm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (static hold), minimum
XMfmk2p fmm1 a2 fmk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b high
XMfmk2n fmm1 a2b fmk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b high
XMfmk1n fmk2 fmm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, minimum
XMfmt2n fmm2 a2b fms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate n (open while a2b high)
XMfmt2p fmm2 a2 fms1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate p
XMfmi2n mq fms1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave inverter drives mq (a few gates)
XMfmi2p mq fms1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XMfmk3p fmk3 mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMfmk4p fms1 a2b fmk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b low
XMfmk4n fms1 a2 fmk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper on while a2b low
XMfmk3n fmk4 mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, minimum
XMmbn mb mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to mb
XMmbp mb mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* ================= out: TSPC flop on the input clock =====================
* ob+ = /(a0.c1 + c0), out = /ob: o+ = a0.c1 + c0 -> high for the two input
* edges E, E+1.  The same flop as FC0 (a static master-slave flop here lost
* its sample when a0 fell right after ck0 rose, and missed setup at slow
* above 1.55 GHz: docs/notes/divider-out-flop.md).
* --- stage 1: xo = /(a0.c1 + c0) while ck0 low ---
XMo1p xo ck0 no1p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stage-1 clock pmos next to x (no charge sharing into x), 3 in series: wide
XMo2p no1p c0 no2p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up, series c0 (low when xo must rise)
XMo3p no2p a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up a0 || c1: xo must rise within the ck0 low phase after c1 falls (critical at slow)
XMo4p no2p c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up, as o3p
XMo1n xo c1 no1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down a0.c1, late input on top (as FC0)
XMo2n no1n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down a0.c1
XMo3n xo c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down c0: c0 is high a whole period before it is read
* --- stage 2: yo = /xo while ck0 high, precharged while ck0 low ---
XMo5p yo ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage-2 precharge
XMo4n yo xo no4n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 evaluate
XMo5n no4n ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-2 clock foot
* --- stage 3: ob = /yo while ck0 high ---
XMo6p ob yo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage-3 drives the output inverter (~4 fF)
XMo6n ob ck0 no6n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3 clock
XMo7n no6n yo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage-3 pull-down
Cwxo xo vss 1f $ * estimate
* output driver: out = /ob into the logic's clock buffer (~5 fF) and wire
XMon out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ~60 ps edges into 15 fF
XMop out ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Cwout out vss 3f $ * estimate
.ends divider
