# loop bench: the logic missed a ckr edge in run S at slow

Seen: in the DCO-over-temperature issue, with a TDC that was not landed
(pseudo-differential, with a start delay), a CI run gave no S figures at
slow: "run S: R = 0 at REF edge 3, not the value J_R = 2 predicts (the
logic's reset timing moved)". A local run of S at slow (build/signoff/s-slow)
stopped the same way. The
logic's trace had no row near 70 ns, while the ngspice wave's ckr rose at
70.216 ns, 20.1 ns after the row before: the logic never saw that edge, so
its start-up ran a cycle late.

Cause: d_cosim passes the SPICE side's input events to the logic from a
queue. When the logic changes an output inside a time step longer than the
model's delay after it (10 ps here; the divider's MASH changes mod on div,
the behavioural divider's output, between DCO edges), d_cosim cuts the step
short and drops the events queued behind that output ("in an alternate
future", ngspice's src/xspice/icm/digital/d_cosim, read, not copied). The
REF counter of loop-trace-ref-count lost edges the same way; at slow a ckr
edge, the logic's own clock, fell behind such an output.

Fix: the d_cosim delay is 60 ps, longer than every deck's step ceiling
(50 ps in S and F, 20 ps in T), so no output falls more than the delay
before a step's end and d_cosim never cuts a step. The logic's outputs reach
the blocks 50 ps later than before. 150 ns copies of S (build scratch, not
kept): at slow with 10 ps the row is missing, with 60 ps every ckr edge has
its row and R pairs with REF edge 2 as at tt and fast; at fast the trace is
the same with either delay, at the same cost. The loop bench now also fails
a run whose trace has two ckr periods between rows.

The mechanism is d_cosim's, not that TDC's: the landed loop decks had the
same 10 ps delay and step ceilings, so the fix and the check were carried
over to them in the loop-model issue's first part (a CI that lands).
