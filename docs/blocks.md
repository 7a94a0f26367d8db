# Olispan block interfaces

The contract between the analog blocks, the logic and the benches. The
ports, equations and budgets come from the Olispan architecture (sections
"Analog blocks", "Loop equations" and "Budgets"); this page fixes what that
plan leaves to the designers: polarities, pin timing and loads.

## Common

- Supply pins `vdd vss`, 1.8 V ±5%; benches feed `{vdd}`.
- Devices are SKY130 `sky130_fd_pr__nfet_01v8`, `pfet_01v8` (and their `_lvt`
  and `_hvt` flavours) with `w l nf ad as pd ps`; sizes in µm.
- Schematic wire loads are `Cw*` capacitors, marked `* estimate`, removed
  once the block is drawn.
- Logic reaches a block pin through a `sky130_fd_sc_hd__buf_2` cell (kit
  transistors) behind the digital-to-analog bridge; a block pin driven by the
  logic therefore sees a kit buffer's edge.

## Blocks (spice/NAME.spice, one subcircuit a file)

| block | ports, in order | contract |
|---|---|---|
| refbuf | ref_in dith0 dith1 ref vdd vss | non-inverting: `ref` rises on `ref_in` rising through the Schmitt thresholds; `dith1:0` (binary) switch gate loads onto the dither node through transmission gates and add d·τd of delay, τd 0.7–0.8 of a TDC tap at every corner (four steps null the TDC's tap-rate tone; the README's refbuf row gives the bench's figures); the logic changes `dith` at ckr, while `ref` is high (the bench's case; a change while `ref` is low lifts the dither node by up to 0.21 V at tt, far below the pre-driver's threshold, in a scratch run only); each `dith` pin drives one local inverter (1 µm n, 2 µm p), which drives the gates of the 7.1 µm switches and the keeper through a second inverter (`dith1` two copies of each); drives the TDC's `ref` pin and retime's `d` |
| dco | vbp hdr0 hdr1 band0..band3 fine0..fine7 out vdd vss | a band or fine bit at 1 turns its varactors' switch on (x to vss): more capacitance, lower frequency; at 0 a pull-up holds x at vdd (never floating); a header bit at 1 turns its leg on (gate to vbp): more current, higher frequency; the base leg is always on, so every header code oscillates; header/band rule for a target f: h(f) = the slowest header code whose band 0 at fine 128 reaches f, band = the band of h(f) whose fine-128 frequency is nearest f; `out` is buffered inside and drives the TDC chain, the divider, retime's clock and outbuf (~45 fF with wire); subckt parameter `wire` = wire-load estimate a ring node in units of 385 fF (C_min, the node's capacitance with every switch off, is 359–366 fF over the four header codes at tt, band 0, fine 0: the period's shift with 200 fF added a node, scratch decks of this cell, schematic, not kept) |
| bias | en vbp vdd vss | en high: vbp at the header's starving level (a Vgs/R reference whose current falls as it warms, copied into a replica of two header units and their switch; roughly 0.4 V cold at 1.71 V to 0.8 V hot at 1.89 V); the core loop's dominant pole is Cx on node x, so x and vbp hold still with the DCO as load (bench dco_bias) and vbp settles inside the sequencer's 1 µs bias wait; en low: vbp at vdd, every leg off, the ring stops |
| tdc | ref in en q0..q(N−1) vdd vss | N = 88; `in` is the DCO; at each `ref` rising edge, q_i = in(t_ref − i·τ) in true polarity (q_i = 1 where the DCO was high i taps before REF); q is held until the next `ref` rising edge and is valid 1.2 ns after it at slow except a tap on a DCO edge (metastable, up to 1.38 ns in bench tdc at slow); the chain carries `in` only while `ref` is low: it stops 0.44 / 0.57 / 0.75 ns (fast / tt / slow) after `ref` rises and is full again ≤ 4.4 ns after `ref` falls at slow, so `ref` must stay low ≥ 5 ns before a sample (50 MHz, 50% duty: 10 ns); `ref` pin to the flops' clock 0.17 / 0.21 / 0.26 ns; en low stops the chain; `in` pin 3.4 fF, `ref` pin 9.4 fF; chain nodes d0..d89 are `xtdc.d<j>` (schematic, bench tdc) |
| divider | in mod0..mod4 out vdd vss | counts `in` rising edges; `out` rises once every M = mod[4:0] input periods, M = 8–31; the logic writes mod just after an `out` rising edge and the divider reads it late in the following count; the divider's header gives the exact window |
| retime | d clk q vdd vss | q = d sampled on `clk` rising edges through enough stages for MTBF ≥ 10 years at slow |
| outbuf | in out vdd vss | tapered CMOS buffer into 200 fF, non-inverting |

## Logic (rtl/, top olispan_ctrl)

- `fine[7:0]` and `band[3:0]` leave the logic in the DCO's polarity (bit at 1
  = slower). Inside the logic the PI filter works on a tuning word that raises
  the frequency; the output is its complement.
- `tdc_q[N-1:0]` is the TDC's word as defined above, read at the ckr edge
  after REF; ckr is REF retimed by the DCO.
- `mod[4:0]` changes just after each `div` rising edge (Olispan architecture,
  section "Clocks").
- `en` is high unless CTRL.PD is set; with CAL_EN set (the reset value) the
  logic starts at header 0, band 0, fine 128 (the slowest header at its
  fastest band: inside the divider's verified range at every corner) and
  acquires; `mod` is 8 while it acquires (the frequency readings' fixed
  modulus) and the MASH's output once the loop tracks.
- `dith[1:0]` is 0 while the loop is open (acquisition's readings see no
  dither) and a 15-bit PRBS while it is closed with CTRL.DITH_EN set.
- `lock` and `lol` are status pins: lock needs the phase within 1/16 UI for
  16 cycles and the divider-edge count right over 256 cycles, and is held low
  by the pclk watchdog when ckr stops. The register map is docs/registers.md.
