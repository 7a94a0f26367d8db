* retime: Olispan retiming flop (architecture "Analog blocks", "Clocks"; R4).
* q = d (REF) sampled on clk (the DCO) rising edges through 3 positive-edge
* C2MOS master-slave flops with static C2MOS keepers, so that a sample
* taken in the aperture has (N-1) DCO periods to resolve before q moves.
* A local two-inverter buffer makes ckb/ck for all stages. q drives the
* logic's clock (kit buffer ~5 fF plus 10 fF of wire).
* Node names: stage i has mb<i>, m<i> (master), sb<i>, s<i> (slave);
* s1 is the first stage's output (d polarity), probed by the retime bench.
* Three stages: at slow (ss, 1.71 V, 125 C) tau = 34 ps and each extra
* stage gives T + aperture - clk-to-q = 617 ps of resolution at 1 GHz;
* two stages give an MTBF of minutes, three 10^2.3 years (bench retime).
* Sizes in um; junctions ad=as=w*0.29, pd=ps=nf*2*(w/nf+0.29).
.subckt retime d clk q vdd vss
* --- local clock buffer
XMCN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ clk pin load ~5 fF; drives the ckb lines
XMCP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x n for equal edges
XMCN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ drives the ck lines, fan-out ~4
XMCP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2x n
* --- stage 1: master transparent while clk is low
XM1a1 pm1a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XM1a2 mb1 ck pm1a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p at the output
XM1a3 mb1 ckb nm1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n at the output
XM1a4 nm1a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XM1b1 m1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter: loop gain sets tau
XM1b2 m1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XM1c1 pm1c m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is high
XM1c2 mb1 ckb pm1c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XM1c3 mb1 ck nm1c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XM1c4 nm1c m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- stage 1: slave transparent while clk is high
XS1a1 ps1a m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XS1a2 sb1 ckb ps1a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p
XS1a3 sb1 ck ns1a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n
XS1a4 ns1a m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XS1b1 s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter
XS1b2 s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XS1c1 ps1c s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is low
XS1c2 sb1 ck ps1c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XS1c3 sb1 ckb ns1c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XS1c4 ns1c s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- stage 2: master transparent while clk is low
XM2a1 pm2a s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XM2a2 mb2 ck pm2a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p at the output
XM2a3 mb2 ckb nm2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n at the output
XM2a4 nm2a s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XM2b1 m2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter: loop gain sets tau
XM2b2 m2 mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XM2c1 pm2c m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is high
XM2c2 mb2 ckb pm2c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XM2c3 mb2 ck nm2c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XM2c4 nm2c m2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- stage 2: slave transparent while clk is high
XS2a1 ps2a m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XS2a2 sb2 ckb ps2a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p
XS2a3 sb2 ck ns2a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n
XS2a4 ns2a m2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XS2b1 s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter
XS2b2 s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XS2c1 ps2c s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is low
XS2c2 sb2 ck ps2c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XS2c3 sb2 ckb ns2c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XS2c4 ns2c s2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- stage 3: master transparent while clk is low
XM3a1 pm3a s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XM3a2 mb3 ck pm3a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p at the output
XM3a3 mb3 ckb nm3a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n at the output
XM3a4 nm3a s2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XM3b1 m3 mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter: loop gain sets tau
XM3b2 m3 mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XM3c1 pm3c m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is high
XM3c2 mb3 ckb pm3c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XM3c3 mb3 ck nm3c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XM3c4 nm3c m3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- stage 3: slave transparent while clk is high
XS3a1 ps3a m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, data p
XS3a2 sb3 ckb ps3a vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ C2MOS input, clock p
XS3a3 sb3 ck ns3a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, clock n
XS3a4 ns3a m3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ C2MOS input, data n
XS3b1 s3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter
XS3b2 s3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter
XS3c1 ps3c s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper, closes the loop while clk is low
XS3c2 sb3 ck ps3c vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ keeper clock p
XS3c3 sb3 ckb ns3c vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper clock n
XS3c4 ns3c s3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper data n
* --- output: q = s<N>, buffered from sb<N> (inverting) into ~15 fF
XMON q sb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15 fF in ~40 ps
XMOP q sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n
* --- wire-load estimates
Cwck ck vss 4f $ * estimate
Cwckb ckb vss 4f $ * estimate
Cws1 s1 vss 0.5f $ * estimate
Cws2 s2 vss 0.5f $ * estimate
Cws3 s3 vss 0.5f $ * estimate
Cwq q vss 0.5f $ * estimate
.ends retime
