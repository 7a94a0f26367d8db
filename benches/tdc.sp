Olispan TDC bench: tap delay and INL with the clock spine, gating, decoding, t_valid, power
* Bench `tdc` for cell tdc (spice/tdc.spice, N = 88 taps). Post script:
* benches/tdc_post.py reads the three wrdata files this deck writes in the run
* folder and prints the figures (nothing is printed from a failed run). With
* `signoff sim ... tdc --samples K` each run is one fixed-seed mismatch sample
* (MC_MM_SWITCH = 1, seed = the sample's number); without, the nominal chain.
* Runs (one .control, three transients):
*  A  chain and clock: en rises at 1 ns with ref low (chain running), a 1 GHz
*     `in` starts at 1.2 ns; its first rising and falling edges cross the
*     whole chain, then ref rises at 5.2 ns and the flops' clock runs along
*     the spine. Every chain node d0..d89, every spine node (c0..c88, the
*     drivers' nodes ck0..ck3 among them), g and na are written at <= 4 ps:
*     each tap's switching delay T_i = (crossing of d_i and d_(i+1) after the
*     `in` edge) - (its flop's clock after ref), so the tap delay, INL and
*     DNL include the clock spine's RC and the drivers; the gate's stop delay
*     (ref rising to g falling).
*  B  1 GHz `in`, en high from the start. ref: one cycle as in the loop
*     (50 MHz: rises at 10 ns, high 10 ns, low 10 ns): power over that whole
*     period, the chain alone before 10 ns; then 10 samples every 6.071 ns
*     from 30 ns (ref high 1.2 ns, low 4.9 ns: the restarted chain fills at
*     slow with ~1 ns to spare, printed), sliding ref against `in` by 71 ps a
*     sample (2.1 / 2.8 / 3.6 taps at slow / tt / fast, so quantization does
*     not repeat). q, ref, in, g, na, d88 and the supply current are written
*     at 10 ps (linearized).
*  C  800 MHz `in`, ref every 6.393 ns from 5 ns: 8 samples sliding 143 ps.
* Each sample sees 2-3 rising and 2-3 falling DCO edges in the chain, so the
* sweeps give ~60-80 decoded edge positions (tap delay through the flops).
* Drives: `in` and `ref` from sources through 50 ohm (60 ps and 80 ps
* edges); ref is the sum of two pulse sources in series (a loop cycle and a
* sample train; the unused one is at 0 V). en through 50 ohm, 100 ps edge.
* Loads: each q carries 5 fF, the stated equivalent of the logic's flop input
* and its wire.
.param vdd=1.8
.csparam vddc={vdd}
.option method=trap bypass=1 klu
Vd vda 0 {vdd}
Vin sin 0 pulse(0 {vdd} 1.2n 60p 60p 440p 1n)
Rin sin in 50
Vref1 sref sr1 pulse(0 {vdd} 5.2n 80p 80p 10n 20n)
Vref2 sr1 0 pulse(0 0 1u 80p 80p 1n 2n)
Rref sref ref 50
Ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
Ren sen en 50
XDUT ref in en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87
+ vda 0 tdc
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f
Cq16 q16 0 5f
Cq17 q17 0 5f
Cq18 q18 0 5f
Cq19 q19 0 5f
Cq20 q20 0 5f
Cq21 q21 0 5f
Cq22 q22 0 5f
Cq23 q23 0 5f
Cq24 q24 0 5f
Cq25 q25 0 5f
Cq26 q26 0 5f
Cq27 q27 0 5f
Cq28 q28 0 5f
Cq29 q29 0 5f
Cq30 q30 0 5f
Cq31 q31 0 5f
Cq32 q32 0 5f
Cq33 q33 0 5f
Cq34 q34 0 5f
Cq35 q35 0 5f
Cq36 q36 0 5f
Cq37 q37 0 5f
Cq38 q38 0 5f
Cq39 q39 0 5f
Cq40 q40 0 5f
Cq41 q41 0 5f
Cq42 q42 0 5f
Cq43 q43 0 5f
Cq44 q44 0 5f
Cq45 q45 0 5f
Cq46 q46 0 5f
Cq47 q47 0 5f
Cq48 q48 0 5f
Cq49 q49 0 5f
Cq50 q50 0 5f
Cq51 q51 0 5f
Cq52 q52 0 5f
Cq53 q53 0 5f
Cq54 q54 0 5f
Cq55 q55 0 5f
Cq56 q56 0 5f
Cq57 q57 0 5f
Cq58 q58 0 5f
Cq59 q59 0 5f
Cq60 q60 0 5f
Cq61 q61 0 5f
Cq62 q62 0 5f
Cq63 q63 0 5f
Cq64 q64 0 5f
Cq65 q65 0 5f
Cq66 q66 0 5f
Cq67 q67 0 5f
Cq68 q68 0 5f
Cq69 q69 0 5f
Cq70 q70 0 5f
Cq71 q71 0 5f
Cq72 q72 0 5f
Cq73 q73 0 5f
Cq74 q74 0 5f
Cq75 q75 0 5f
Cq76 q76 0 5f
Cq77 q77 0 5f
Cq78 q78 0 5f
Cq79 q79 0 5f
Cq80 q80 0 5f
Cq81 q81 0 5f
Cq82 q82 0 5f
Cq83 q83 0 5f
Cq84 q84 0 5f
Cq85 q85 0 5f
Cq86 q86 0 5f
Cq87 q87 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* --- A: chain and clock timing, gate stop
save vin#branch vref2#branch v(in) v(ref) v(xdut.g) v(xdut.na) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.ck0) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.c16) v(xdut.c17) v(xdut.c18) v(xdut.c19) v(xdut.c20) v(xdut.c21) v(xdut.c22) v(xdut.c23) v(xdut.c24) v(xdut.c25) v(xdut.c26) v(xdut.c27) v(xdut.c28) v(xdut.c29) v(xdut.c30) v(xdut.c31) v(xdut.c32) v(xdut.ck1) v(xdut.c34) v(xdut.c35) v(xdut.c36) v(xdut.c37) v(xdut.c38) v(xdut.c39) v(xdut.c40) v(xdut.c41) v(xdut.c42) v(xdut.c43) v(xdut.c44) v(xdut.c45) v(xdut.c46) v(xdut.c47) v(xdut.c48) v(xdut.c49) v(xdut.c50) v(xdut.c51) v(xdut.c52) v(xdut.c53) v(xdut.c54) v(xdut.ck2) v(xdut.c56) v(xdut.c57) v(xdut.c58) v(xdut.c59) v(xdut.c60) v(xdut.c61) v(xdut.c62) v(xdut.c63) v(xdut.c64) v(xdut.c65) v(xdut.c66) v(xdut.c67) v(xdut.c68) v(xdut.c69) v(xdut.c70) v(xdut.c71) v(xdut.c72) v(xdut.c73) v(xdut.c74) v(xdut.c75) v(xdut.c76) v(xdut.ck3) v(xdut.c78) v(xdut.c79) v(xdut.c80) v(xdut.c81) v(xdut.c82) v(xdut.c83) v(xdut.c84) v(xdut.c85) v(xdut.c86) v(xdut.c87) v(xdut.c88)
tran 4p 6.6n 0 4p
wrdata tdc_chain.txt vin#branch vref2#branch v(in) v(ref) v(xdut.g) v(xdut.na) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.ck0) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.c16) v(xdut.c17) v(xdut.c18) v(xdut.c19) v(xdut.c20) v(xdut.c21) v(xdut.c22) v(xdut.c23) v(xdut.c24) v(xdut.c25) v(xdut.c26) v(xdut.c27) v(xdut.c28) v(xdut.c29) v(xdut.c30) v(xdut.c31) v(xdut.c32) v(xdut.ck1) v(xdut.c34) v(xdut.c35) v(xdut.c36) v(xdut.c37) v(xdut.c38) v(xdut.c39) v(xdut.c40) v(xdut.c41) v(xdut.c42) v(xdut.c43) v(xdut.c44) v(xdut.c45) v(xdut.c46) v(xdut.c47) v(xdut.c48) v(xdut.c49) v(xdut.c50) v(xdut.c51) v(xdut.c52) v(xdut.c53) v(xdut.c54) v(xdut.ck2) v(xdut.c56) v(xdut.c57) v(xdut.c58) v(xdut.c59) v(xdut.c60) v(xdut.c61) v(xdut.c62) v(xdut.c63) v(xdut.c64) v(xdut.c65) v(xdut.c66) v(xdut.c67) v(xdut.c68) v(xdut.c69) v(xdut.c70) v(xdut.c71) v(xdut.c72) v(xdut.c73) v(xdut.c74) v(xdut.c75) v(xdut.c76) v(xdut.ck3) v(xdut.c78) v(xdut.c79) v(xdut.c80) v(xdut.c81) v(xdut.c82) v(xdut.c83) v(xdut.c84) v(xdut.c85) v(xdut.c86) v(xdut.c87) v(xdut.c88)
destroy all
* --- B: 1 GHz, one loop cycle (power) then the sweep
alter @ven[pwl] = [ 0 0 0.01n 0 0.1n $&vddc ]
alter @vin[pulse] = [ 0 $&vddc 0.2n 60p 60p 440p 1n ]
alter @vref1[pulse] = [ 0 $&vddc 10n 80p 80p 9.92n 1u ]
alter @vref2[pulse] = [ 0 $&vddc 30n 80p 80p 1.12n 6.071n ]
save vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
tran 10p 92.01n
linearize vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
wrdata tdc_1g.txt vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
destroy all
* --- C: 800 MHz sweep
alter @vin[pulse] = [ 0 $&vddc 0.2n 60p 60p 565p 1.25n ]
alter @vref1[pulse] = [ 0 0 1u 80p 80p 1n 2u ]
alter @vref2[pulse] = [ 0 $&vddc 5n 80p 80p 1.12n 6.393n ]
save vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
tran 10p 57.44n
linearize vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
wrdata tdc_800m.txt vref2#branch v(ref) v(in) vd#branch v(xdut.g) v(xdut.na) v(xdut.d88) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87
.endc
.end
