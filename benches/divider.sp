Olispan divider bench: counts of a changing modulus, write timing, power
* Schematic figures.  Cell: divider (spice/divider.spice).
*
* in:   a clock 0..vdd with 60 ps edges through 50 ohm (the DCO's buffered
*       output), at fhi = 1.35 GHz (1.2 x the highest frequency acquisition
*       visits at slow) and at flo = 600 MHz (the lowest, at fast).
* out:  loaded by the logic's clock input, a kit sky130_fd_sc_hd__buf_2
*       (its own output into 5 fF).
* mod:  the logic's modulus register, modelled by an XSPICE d_state
*       (benches/divider_seq.txt) clocked by out through an adc_bridge; it
*       steps to the next word of a fixed 30-word sequence on every out
*       rising edge, after a clock-to-output delay tw; each bit then goes
*       through a dac_bridge (50 ps edges) and a kit sky130_fd_sc_hd__buf_2
*       to the divider's mod pin, as in the chip.
* Runs (one transient each):
*   hi:  fhi, late write tw = 1.5 ns (the logic's latest write; the word
*        reaches the pins ~1.65 ns after out rises): the setup side.
*   he:  fhi, early write tw = 1 ps (the word reaches the pins ~0.1 ns
*        after out rises): the hold side.
*   lo:  flo, early write tw = 1 ps: the hold side at the slow clock, and
*        long idle dynamic nodes.
*   pw:  1 GHz, hold = 1 (the sequencer parks at M = 20), tt figure:
*        average current of the divider's own supply -> power_mw; the
*        charge that the in pin draws on a rising edge -> cin_ff.
* benches/divider_count.py (post) reads the hi, he and lo waveforms, counts
* input rising edges between successive out rising edges and compares each
* count with the word on the mod pins at the out edge that starts it
* (the word written after out edge k sets count k+1 -> k+2, see the
* divider's header); the first 3 counts after start-up are not judged.
.param vdd=1.8
.param fin=1.35e9
.param tw=1.5e-9
.param hold=0
.option method=trap
.option bypass=1

Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* DCO clock through 50 ohm, 60 ps edges
Vin src 0 PULSE(0 {vdd} 0.5n 60p 60p {0.5/fin-60p} {1/fin})
Rin src in 50

* device under test
Xdut in mod0 mod1 mod2 mod3 mod4 out vdd 0 divider

* next stage: the logic's clock buffer (kit cell) and its load
Xld out 0 0 vdl vdl ldo sky130_fd_sc_hd__buf_2
Cld ldo 0 5f

* the logic's modulus register: d_state clocked by out, then kit buffers
Vh hs 0 {hold*vdd}
Aadc [out hs] [dout dhold] adcb
.model adcb adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
Aseq [dhold] dout dnorst [q0 q1 q2 q3 q4] seqm
.model seqm d_state(clk_delay={tw} reset_delay=1p state_file="$ROOT/benches/divider_seq.txt" reset_state=0)
Arst dnorst pdn
.model pdn d_pulldown
Adac [q0 q1 q2 q3 q4] [m0s m1s m2s m3s m4s] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Xb0 m0s 0 0 vdl vdl mod0 sky130_fd_sc_hd__buf_2
Xb1 m1s 0 0 vdl vdl mod1 sky130_fd_sc_hd__buf_2
Xb2 m2s 0 0 vdl vdl mod2 sky130_fd_sc_hd__buf_2
Xb3 m3s 0 0 vdl vdl mod3 sky130_fd_sc_hd__buf_2
Xb4 m4s 0 0 vdl vdl mod4 sky130_fd_sc_hd__buf_2

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
* ---- hi: 1.35 GHz, late write; 560 input periods (30 words + start-up)
alterparam fin=1.35e9
alterparam tw=1.5e-9
alterparam hold=0
reset
tran 14.8p 415n 0 14.8p
wrdata divider_hi.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
destroy all
* ---- he: 1.35 GHz, early write
alterparam tw=1e-12
reset
tran 14.8p 415n 0 14.8p
wrdata divider_he.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
destroy all
* ---- lo: 600 MHz, early write
alterparam fin=600e6
alterparam tw=1e-12
reset
tran 33.3p 935n 0 33.3p
wrdata divider_lo.txt v(in) v(out) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4)
destroy all
* ---- pw: 1 GHz, M = 20 held
alterparam fin=1e9
alterparam tw=1.5e-9
alterparam hold=1
reset
tran 20p 150n 0 20p
let t3 = 0
let t5 = 0
let ivdd = 0
let qin = 0
meas tran t3 when v(out)=0.9 rise=3
meas tran t5 when v(out)=0.9 rise=5
if t5 > t3
  meas tran ivdd avg i(Vdd) from=t3 to=t5
  meas tran qin integ i(Vin) from=100.5n to=101n
  let vv = v(vdd)[0]
  if ivdd < 0
    let pmw = -ivdd*vv*1e3
    echo "power_mw = $&pmw"
  end
  if qin < 0
    let cff = -qin/vv*1e15
    echo "cin_ff = $&cff"
  end
end
.endc
.end
