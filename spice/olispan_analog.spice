* Olispan analog top: the seven leaf blocks wired as in the Olispan
* architecture, section "Block diagram". Decks .include this file; it is not
* a cell of the sign-off configuration (its leaves are). Control pins come
* from the logic through kit buffers in the deck. Wire loads between blocks
* are Cw* estimates (removed once the top is drawn).
*
* Ports: ref_in       50 MHz reference pad side (the deck's 50 ohm source)
*        en           bias enable (logic)
*        hdr0 hdr1 band0..3 fine0..7   DCO codes (logic, DCO polarity)
*        dith0 dith1  reference dither (logic)
*        mod0..mod4   divider modulus (logic, div domain)
*        clk_out      output clock (into the SoC's 200 fF)
*        ckr          REF retimed by the DCO (logic clock)
*        div          divider output (logic clock)
*        q0..q(N-1)     TDC word (logic)
.subckt olispan_analog ref_in en hdr0 hdr1 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith0 dith1
+ mod0 mod1 mod2 mod3 mod4 clk_out ckr div
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87
+ vdd vss
xrefbuf ref_in dith0 dith1 ref vdd vss refbuf
xbias en vbp vdd vss bias
xdco vbp hdr0 hdr1 band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco vdd vss dco
xtdc ref dco en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87
+ vdd vss tdc
xdiv dco mod0 mod1 mod2 mod3 mod4 div vdd vss divider
xretime ref dco ckr vdd vss retime
xout dco clk_out vdd vss outbuf
* Wire between blocks: the DCO output runs to four blocks, REF to two.
CwDco dco vss 15f   $ estimate: ~150 um of M2 to TDC, divider, retime, outbuf
CwRef ref vss 10f   $ estimate: ~100 um of M2 to the TDC tree root and retime
.ends olispan_analog
