# TDC: the flops' own thresholds, and their rise/fall split (design review G11)

**Seen.** The tap tables the logic bench reads leave out each sense-amplifier
flop's own offset (Olispan design review, "Review of the lock and logic
landings", G11). A bench that measures every flop's threshold in one
mismatch sample was built: bench `tdc_offset` (benches/tdc_offset.sp,
written in part by benches/tdc_offset_gen.py, post script
benches/tdc_offset_post.py), and benches/tdc_table.py now combines it with
the tdc bench's switching delays of the same seed.

**Method.** A copy of the tdc cell's head and clock spine drives the 88 taps
of subcircuit tdc_tap in the cell's order, but each tap's chain input comes
from its own data source through two chain-size stages, so every flop gets
its own edge time in the same run. The kit draws mismatch in netlist order
and the copy is the deck's first kit instance, as the cell is in the tdc
bench: the draws on every tap are the same as in the tdc bench's run of that
seed (checked: the threshold shifts of 264 tap devices agree exactly for
seed 2 at tt, runs h-tdc-mc-tt and h-tdcofs-tt). A bisection moves all 88
edges at once, one reference cycle a run (nine runs and two check runs, about
12 minutes). Measuring in the cell's own chain would test only the one or
two flops at a DCO edge each cycle.

**Found, nominal (schematic, tt, scratch runs, no mismatch).** The threshold
depends on the edge's direction at the flop. At a rising DCO edge the odd
taps see d(i) rise and the even taps see it fall; the thresholds (data
crossing after the clock) are 56.6 ps (odd) and 82.0 ps (even), spread
0.03 ps within each, with the data toggling at 1 GHz after the edge as in the
chain; 58.6 and 88.3 ps with the data held. So the effective positions
alternate by about 25 ps (1 tap): with the chain's own alternation (tap
delays 29.0 ps even to odd, 22.0 ps odd to even, tdc bench at tt) the
effective delays come out near 54 ps and -3 ps, and half the code bins
vanish. The cell's own codes agree: in the tdc bench's runs B and C at tt
(nominal) 37 of 41 decoded rising-edge boundaries sit at odd b, and the
raw codes near rising edges disagree with the effective positions at 6 of
180 flops, against 13 of 176 with the switching delays alone.
Cause, as far as seen: the StrongARM decides 55-90 ps after its clock, in
the tails of its input edges; a rising d(i) comes from a p device and a
falling one from an n device, so the two cases are not mirror images. Near
the threshold the flop stays undecided for up to a nanosecond and drifts
towards its inputs' final state.

**Not done.** The sample runs (seed 1 and 2 at tt, slow) did not pass the
post script's check: for 10-17 of 88 flops the bisection's result was not
a bracket (the flop saw the edge both 0.5 ps before and 0.5 ps after it);
near the threshold the flop's final decision, with the data toggling for the
whole 4 ns read window, is not monotonic in the edge time. No table was
written; tests/cases/tdc/ is unchanged. Next: read the decision with the
data stopped after the cell's own stop delay (the chain drains), or fit the
threshold from a fine sweep of the last bracket, and widen the check.
Whatever the offsets' rms, the rise/fall split alone makes half the table's
delays under the logic bench's 10 ps floor: the logic bench cannot read
such a table as it stands, and the split is a design question for the flop
(Olispan architecture, section Analog blocks, row tdc).

**Runs.** Scratch (nominal, tt): /work/scratch/tdc/p3 (data held),
/work/scratch/tdc/v1g (data at 1 GHz); validation script
/work/scratch/tdc/val/val.py against build/signoff/h-tdc-b-tt. Samples:
build/signoff/h-tdcofs-tt (seeds 1, 2; check failed), h-tdc-mc-tt.

**The bracket, mended.** The offset deck now stops each tap's data once the
cell's own chain would have drained (ofs_drain.txt), so each decision is read
on still inputs, and replaces the two check runs with a sweep about the
bisection's result: every flop must see the edge at the sweep's first point
and miss it at its last, and its threshold comes from the count of points at
which it saw the edge (benches/tdc_offset_post.py says how). At tt with
mismatch, seeds 1 and 2 (`signoff sim signoff/olispan.toml tdc_offset
--corner tt --samples 2`, build/signoff/h-tdcofs3-mc-tt, schematic): all 88
flops bracketed within 0.25 ps, none non-monotone or undecided; mean
threshold 70.3 and 69.8 ps, rms 13.2 and 12.6 ps; odd taps 57.5 and 57.8 ps,
even taps 83.1 and 81.8 ps. The split is the one found nominally, and the
flops' own spread is about half a tap. Slow and fast were not run with this
deck (a nominal run at slow was stopped before its end), and no table was
written: the split still leaves half the code bins near zero width.
