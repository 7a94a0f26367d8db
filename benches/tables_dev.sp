Olispan sizing tables: device sweep
* Schematic figures, one corner a run. benches/tables.py puts the corner's
* model header (the one signoff writes: models, .temp, .param vdd) after
* this title line and runs the deck in build/tables/<corner>/.
*
* Each device is one finger, written as the project writes its devices:
* plain numbers (no expressions: at the kit's bin edges a computed width or
* length may land in the bin below a written one), junction areas
* ad = as = 0.29*W, pd = ps = 2*(W+0.29). Source and body at 0 V, drain at
* +vdd/2 (n) or -vdd/2 (p) through its own 0 V source, which reads its
* current. Lengths 0.15 (lvt pfet: 0.35, its shortest), 0.5, 1, 2 um;
* widths 0.42, 0.55, 1, 3, 5, 7 um (the kit's width-bin edges; within a
* bin the current a micron follows 1/W) and 100 um. Instance X<t><i>_<j>:
* type t (n nfet_01v8, m nfet_01v8_lvt, p pfet_01v8, q pfet_01v8_lvt),
* length i, width j, in the orders above.
* |Vgs| steps from 0 to vdd in 30 equal steps. gm and gds are the
* terminals' own (the kit's diffusion resistance included), from 1 mV
* steps of the gate (vgx) and the drain (vdx) at each point:
* benches/tables.py takes the differences from the two files written,
*   dev_g.dat  vgx = -1, 0, +1 mV at each |Vgs|
*   dev_d.dat  vdx = -1, +1 mV at each |Vgs|
.option reltol=1e-6 abstol=1e-16

Vsw sw 0 0
Vgx gx 0 0 $ gate step for gm
Eg g gx sw 0 {vdd/30} $ n gates: |Vgs|
Egp gp 0 g 0 -1 $ p gates: -|Vgs|
Vdx dx 0 0 $ drain step for gds
Vdn dn dx {vdd/2} $ n drains
Edp dp 0 dn 0 -1 $ p drains
* nfet_01v8, L = 0.15
Vn1_1 dn dn1_1 0
Xn1_1 dn1_1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vn1_2 dn dn1_2 0
Xn1_2 dn1_2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vn1_3 dn dn1_3 0
Xn1_3 dn1_3 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vn1_4 dn dn1_4 0
Xn1_4 dn1_4 g 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vn1_5 dn dn1_5 0
Xn1_5 dn1_5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vn1_6 dn dn1_6 0
Xn1_6 dn1_6 g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vn1_7 dn dn1_7 0
Xn1_7 dn1_7 g 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8, L = 0.5
Vn2_1 dn dn2_1 0
Xn2_1 dn2_1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vn2_2 dn dn2_2 0
Xn2_2 dn2_2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vn2_3 dn dn2_3 0
Xn2_3 dn2_3 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vn2_4 dn dn2_4 0
Xn2_4 dn2_4 g 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vn2_5 dn dn2_5 0
Xn2_5 dn2_5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vn2_6 dn dn2_6 0
Xn2_6 dn2_6 g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vn2_7 dn dn2_7 0
Xn2_7 dn2_7 g 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8, L = 1
Vn3_1 dn dn3_1 0
Xn3_1 dn3_1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vn3_2 dn dn3_2 0
Xn3_2 dn3_2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vn3_3 dn dn3_3 0
Xn3_3 dn3_3 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vn3_4 dn dn3_4 0
Xn3_4 dn3_4 g 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vn3_5 dn dn3_5 0
Xn3_5 dn3_5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vn3_6 dn dn3_6 0
Xn3_6 dn3_6 g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vn3_7 dn dn3_7 0
Xn3_7 dn3_7 g 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8, L = 2
Vn4_1 dn dn4_1 0
Xn4_1 dn4_1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vn4_2 dn dn4_2 0
Xn4_2 dn4_2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vn4_3 dn dn4_3 0
Xn4_3 dn4_3 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vn4_4 dn dn4_4 0
Xn4_4 dn4_4 g 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vn4_5 dn dn4_5 0
Xn4_5 dn4_5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vn4_6 dn dn4_6 0
Xn4_6 dn4_6 g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vn4_7 dn dn4_7 0
Xn4_7 dn4_7 g 0 0 sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8_lvt, L = 0.15
Vm1_1 dn dm1_1 0
Xm1_1 dm1_1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vm1_2 dn dm1_2 0
Xm1_2 dm1_2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vm1_3 dn dm1_3 0
Xm1_3 dm1_3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vm1_4 dn dm1_4 0
Xm1_4 dm1_4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vm1_5 dn dm1_5 0
Xm1_5 dm1_5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vm1_6 dn dm1_6 0
Xm1_6 dm1_6 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vm1_7 dn dm1_7 0
Xm1_7 dm1_7 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8_lvt, L = 0.5
Vm2_1 dn dm2_1 0
Xm2_1 dm2_1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vm2_2 dn dm2_2 0
Xm2_2 dm2_2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vm2_3 dn dm2_3 0
Xm2_3 dm2_3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vm2_4 dn dm2_4 0
Xm2_4 dm2_4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vm2_5 dn dm2_5 0
Xm2_5 dm2_5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vm2_6 dn dm2_6 0
Xm2_6 dm2_6 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vm2_7 dn dm2_7 0
Xm2_7 dm2_7 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8_lvt, L = 1
Vm3_1 dn dm3_1 0
Xm3_1 dm3_1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vm3_2 dn dm3_2 0
Xm3_2 dm3_2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vm3_3 dn dm3_3 0
Xm3_3 dm3_3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vm3_4 dn dm3_4 0
Xm3_4 dm3_4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vm3_5 dn dm3_5 0
Xm3_5 dm3_5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vm3_6 dn dm3_6 0
Xm3_6 dm3_6 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vm3_7 dn dm3_7 0
Xm3_7 dm3_7 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* nfet_01v8_lvt, L = 2
Vm4_1 dn dm4_1 0
Xm4_1 dm4_1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vm4_2 dn dm4_2 0
Xm4_2 dm4_2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vm4_3 dn dm4_3 0
Xm4_3 dm4_3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vm4_4 dn dm4_4 0
Xm4_4 dm4_4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vm4_5 dn dm4_5 0
Xm4_5 dm4_5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vm4_6 dn dm4_6 0
Xm4_6 dm4_6 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vm4_7 dn dm4_7 0
Xm4_7 dm4_7 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8, L = 0.15
Vp1_1 dp dp1_1 0
Xp1_1 dp1_1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vp1_2 dp dp1_2 0
Xp1_2 dp1_2 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vp1_3 dp dp1_3 0
Xp1_3 dp1_3 gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vp1_4 dp dp1_4 0
Xp1_4 dp1_4 gp 0 0 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vp1_5 dp dp1_5 0
Xp1_5 dp1_5 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vp1_6 dp dp1_6 0
Xp1_6 dp1_6 gp 0 0 sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vp1_7 dp dp1_7 0
Xp1_7 dp1_7 gp 0 0 sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8, L = 0.5
Vp2_1 dp dp2_1 0
Xp2_1 dp2_1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vp2_2 dp dp2_2 0
Xp2_2 dp2_2 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vp2_3 dp dp2_3 0
Xp2_3 dp2_3 gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vp2_4 dp dp2_4 0
Xp2_4 dp2_4 gp 0 0 sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vp2_5 dp dp2_5 0
Xp2_5 dp2_5 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vp2_6 dp dp2_6 0
Xp2_6 dp2_6 gp 0 0 sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vp2_7 dp dp2_7 0
Xp2_7 dp2_7 gp 0 0 sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8, L = 1
Vp3_1 dp dp3_1 0
Xp3_1 dp3_1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vp3_2 dp dp3_2 0
Xp3_2 dp3_2 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vp3_3 dp dp3_3 0
Xp3_3 dp3_3 gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vp3_4 dp dp3_4 0
Xp3_4 dp3_4 gp 0 0 sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vp3_5 dp dp3_5 0
Xp3_5 dp3_5 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vp3_6 dp dp3_6 0
Xp3_6 dp3_6 gp 0 0 sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vp3_7 dp dp3_7 0
Xp3_7 dp3_7 gp 0 0 sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8, L = 2
Vp4_1 dp dp4_1 0
Xp4_1 dp4_1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vp4_2 dp dp4_2 0
Xp4_2 dp4_2 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vp4_3 dp dp4_3 0
Xp4_3 dp4_3 gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vp4_4 dp dp4_4 0
Xp4_4 dp4_4 gp 0 0 sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vp4_5 dp dp4_5 0
Xp4_5 dp4_5 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vp4_6 dp dp4_6 0
Xp4_6 dp4_6 gp 0 0 sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vp4_7 dp dp4_7 0
Xp4_7 dp4_7 gp 0 0 sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8_lvt, L = 0.35
Vq1_1 dp dq1_1 0
Xq1_1 dq1_1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vq1_2 dp dq1_2 0
Xq1_2 dq1_2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vq1_3 dp dq1_3 0
Xq1_3 dq1_3 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vq1_4 dp dq1_4 0
Xq1_4 dq1_4 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vq1_5 dp dq1_5 0
Xq1_5 dq1_5 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vq1_6 dp dq1_6 0
Xq1_6 dq1_6 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vq1_7 dp dq1_7 0
Xq1_7 dq1_7 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8_lvt, L = 0.5
Vq2_1 dp dq2_1 0
Xq2_1 dq2_1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vq2_2 dp dq2_2 0
Xq2_2 dq2_2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vq2_3 dp dq2_3 0
Xq2_3 dq2_3 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vq2_4 dp dq2_4 0
Xq2_4 dq2_4 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vq2_5 dp dq2_5 0
Xq2_5 dq2_5 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vq2_6 dp dq2_6 0
Xq2_6 dq2_6 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vq2_7 dp dq2_7 0
Xq2_7 dq2_7 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8_lvt, L = 1
Vq3_1 dp dq3_1 0
Xq3_1 dq3_1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vq3_2 dp dq3_2 0
Xq3_2 dq3_2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vq3_3 dp dq3_3 0
Xq3_3 dq3_3 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vq3_4 dp dq3_4 0
Xq3_4 dq3_4 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vq3_5 dp dq3_5 0
Xq3_5 dq3_5 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vq3_6 dp dq3_6 0
Xq3_6 dq3_6 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vq3_7 dp dq3_7 0
Xq3_7 dq3_7 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ one finger
* pfet_01v8_lvt, L = 2
Vq4_1 dp dq4_1 0
Xq4_1 dq4_1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger
Vq4_2 dp dq4_2 0
Xq4_2 dq4_2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one finger
Vq4_3 dp dq4_3 0
Xq4_3 dq4_3 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger
Vq4_4 dp dq4_4 0
Xq4_4 dq4_4 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger
Vq4_5 dp dq4_5 0
Xq4_5 dq4_5 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger
Vq4_6 dp dq4_6 0
Xq4_6 dq4_6 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger
Vq4_7 dp dq4_7 0
Xq4_7 dq4_7 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ one finger

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gate steps
dc vgx -0.001 0.001 0.001 vsw 0 30 1
wrdata dev_g.dat all
* drain steps
dc vdx -0.001 0.001 0.002 vsw 0 30 1
wrdata dev_d.dat all
echo "tables_dev: done"
.endc
.end
