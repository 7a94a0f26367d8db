# dco benches: the ring's start kicked vbp for 150 ns

Seen: with the new bias and header (note dco-bias-tempco), the end-code
bench read header 1 at ff, 1.89 V, -40 C at 1429 MHz against 1830 MHz
settled, and header 1 there looked like a step of only 1.25x over header 0.
A scratch run of the dco bench's one-point deck, reading 10 periods from
rising edges 10, 40, 100, 200 and 400, gave 818, 1429, 1742, 1819 and
1830 MHz. vbp jumped from 0.57 V at the operating point to 1.12 V at 5 ns
and came back over ~150 ns.

Cause: the deck starts from an operating point in which .ic holds one ring
node low, so the ring draws no current and vv sits near vdd (1.77 V). When
the ring starts, it drains vv's decoupling capacitor to 0.84 V, and the
header legs' capacitance couples that step onto vbp. The bias's output
branch then pulls vbp back down with its fixed current alone. This is the
benches' start, not a header change: the header-step run (the dco bench's
dco_hdr_settle) reads within 0.01% of settled 0.5 us after a step.

Fix (benches/dco.sp, benches/dco_ends.sp, benches/loop.py's fit decks): the
.ic also sets vv near its running level (0.75 vdd). The same run then read
1809, 1821 and 1831 MHz from edges 10, 40 and 100.

Also seen: with device bypass on (the dco bench's sweep settings) header 1
read 2.7% faster than without it (1332 against 1297 MHz at tt, band 0,
fine 128). The end-code bench, the temperature runs and the loop's fit decks
run without bypass; the sweep keeps it for its 200 runs, so its range
figures carry up to ~3% (the range rows have far more margin than that).
