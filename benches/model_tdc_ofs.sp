Olispan model bench: each TDC flop's threshold (the tdc_offset bench's search)
* benches/model_fit.py writes ofs.inc in the run folder: the corner's models
* with the kit's mismatch on (one fixed-seed sample), the cells, and the
* generated part of benches/tdc_offset.sp: subcircuit tdc_ofs (the tdc
* cell's head and clock spine, its taps in the cell's order, each tap's
* inputs driven on their own by two chain-size stages), its instance XDUT
* (the deck's first kit instance, so each tap draws its mismatch as in the
* tdc cell of the tdc bench's sample of that seed), one data source a tap,
* the q loads and the control: a cal run (every data edge at 1 ns) gives
* each flop's clock and data crossing, then a bisection moves every tap's
* data edge at once, one reference cycle a run, and writes each flop's
* decision at each point (ofs_search.txt). The data edge is the rising DCO
* edge's case (odd taps' a rises, even taps' falls) or, inverted, the
* falling one's; after it, where the chain brings one before it drains, the
* next edge half a period later (one at most: the tdc_offset bench's whole
* drain, 1 GHz toggling to the end, takes twice the time). Each data source
* is behavioural (a 60 ps ramp at a time set by a DC source, which the
* control alters): 88 pulse sources' corners, each a breakpoint, would cut
* the step everywhere; instead a source of breakpoints keeps the step at
* 1 ps over the window where the flops decide, 5 ps elsewhere.
.include ofs.inc
Vd vda 0 {vdd}
Vl vdl 0 {vdd}
* ref: a copy of the refbuf's pre-driver and driver from a source through 50 ohm
Vref sref 0 pulse(0 {vdd} 1n 60p 60p 4n 10n)
Rref sref ra 50
XMRB5N rb ra 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the refbuf's pre-driver
XMRB5P rb ra vdl vdl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as the refbuf's pre-driver
CwRb rb 0 1f $ * estimate
XMRB6N ref rb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ as the refbuf's driver
XMRB6P ref rb vdl vdl sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ as the refbuf's driver
CwRef ref 0 15f $ * estimate: retime d pin (~5 fF) and the top's ref wire (10 fF)
.end
