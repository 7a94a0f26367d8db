Olispan TDC bench: tap delay, span, INL/DNL, decoding, t_valid, power
* Bench `tdc` for cell tdc (spice/tdc.spice, N = 92 taps). Post script:
* benches/tdc_post.py reads the three wrdata files this deck writes in the run
* folder and prints the figures (nothing is printed from a failed run).
* Runs (one .control, three transients, one sample, fixed seed):
*  A  chain: en rises at 1 ns with the chain at rest, then one rising and one
*     falling `in` edge cross the chain; every node d0..d92 is written at every
*     time point (step <= 4 ps): tap delays, INL, DNL.
*  B  1 GHz `in`, ref every 4.5 ns + 77 ps from 7 ns: 14 samples slide the
*     ref-to-in delay 77 ps a sample over 1.08 periods; q, ref, in and the
*     supply currents are written at 10 ps (linearized). Before the first ref
*     edge (5-7 ns) the chain runs alone: chain power; the sweep adds the
*     energy per sample.
*  C  800 MHz `in`, ref every 5 ns + 139 ps from 5 ns: 10 samples, 1.11 periods.
* Each sample sees 2-3 rising and 2-3 falling DCO edges in the chain, so the
* sweeps give ~50-100 decoded edge positions.
* ref is high 1.2 ns (q must settle by then) and low >= 3.3 ns before each
* rising edge: as in the loop (50 MHz, 10 ns low), the edges sampled crossed
* the chain while the flops precharged (their inputs load the chain ~3% more
* while evaluating). This ref rate is faster than the loop's 50 MHz to keep
* the run short; power is quoted at 50 MHz (chain power + energy per sample
* x 50 MHz).
* Drives: `in` and `ref` from pulse sources through 50 ohm (60 ps and 80 ps
* edges); en through 50 ohm with a 100 ps edge. Loads: each q carries 5 fF,
* the stated equivalent of the logic's flop input and its wire.
.param vdd=1.8
.csparam vddc={vdd}
.option method=trap bypass=1 klu
Vd vda 0 {vdd}
Vin sin 0 pulse(0 {vdd} 1.2n 60p 60p 440p 1n)
Rin sin in 50
Vref sref 0 pulse(0 {vdd} 7n 80p 80p 1.12n 4.577n)
Rref sref ref 50
Ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
Ren sen en 50
XDUT ref in en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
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
Cq88 q88 0 5f
Cq89 q89 0 5f
Cq90 q90 0 5f
Cq91 q91 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* --- A: chain timing (no ref edge before 7 ns)
save vin#branch v(in) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.d90) v(xdut.d91) v(xdut.d92)
tran 4p 5.6n 0 4p
wrdata tdc_chain.txt vin#branch v(in) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) v(xdut.d33) v(xdut.d34) v(xdut.d35) v(xdut.d36) v(xdut.d37) v(xdut.d38) v(xdut.d39) v(xdut.d40) v(xdut.d41) v(xdut.d42) v(xdut.d43) v(xdut.d44) v(xdut.d45) v(xdut.d46) v(xdut.d47) v(xdut.d48) v(xdut.d49) v(xdut.d50) v(xdut.d51) v(xdut.d52) v(xdut.d53) v(xdut.d54) v(xdut.d55) v(xdut.d56) v(xdut.d57) v(xdut.d58) v(xdut.d59) v(xdut.d60) v(xdut.d61) v(xdut.d62) v(xdut.d63) v(xdut.d64) v(xdut.d65) v(xdut.d66) v(xdut.d67) v(xdut.d68) v(xdut.d69) v(xdut.d70) v(xdut.d71) v(xdut.d72) v(xdut.d73) v(xdut.d74) v(xdut.d75) v(xdut.d76) v(xdut.d77) v(xdut.d78) v(xdut.d79) v(xdut.d80) v(xdut.d81) v(xdut.d82) v(xdut.d83) v(xdut.d84) v(xdut.d85) v(xdut.d86) v(xdut.d87) v(xdut.d88) v(xdut.d89) v(xdut.d90) v(xdut.d91) v(xdut.d92)
destroy all
* --- B: 1 GHz sweep
save vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
tran 10p 71.2n
linearize vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
wrdata tdc_1g.txt vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
destroy all
* --- C: 800 MHz sweep
alter @vin[pulse] = [ 0 $&vddc 1.2n 60p 60p 565p 1.25n ]
alter @vref[pulse] = [ 0 $&vddc 5n 80p 80p 1.12n 5.139n ]
save vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
tran 10p 56.5n
linearize vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
wrdata tdc_800m.txt vref#branch v(ref) v(in) vd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91
.endc
.end
