# tables: a computed width or length may take the bin below

Seen: the first device sweep set each width with a parameter
(w={wu} ... alterparam) and its table disagreed with op points of the same
devices written with plain numbers: at slow, nfet_01v8, L = 0.5, W = 1,
|Vgs| = 0.342 V, 6.49 nA against 6.56 nA (1%), and 3.5% at W = 0.42.
Schematic figures, scratch decks at slow (ss, 1.71 V, 125 C).
Cause: the tables' widths and lengths (W = 0.42, 0.55, 1, 3, 5, 7; L = 0.5,
1, 2) sit on the kit's bin edges. A device line holding any expression
is read through ngspice's parameter substitution, and there w = 1,
l = 0.5 landed in the bin below (nshort_model.38, L 0.25-0.5, W 0.55-1)
where the same line in plain numbers takes nshort_model.29 (L 0.5-1,
W 1-3), as the project's netlists do. The two bins differ by about 1% at
the edge.
Fix: benches/tables_dev.sp and benches/tables_inv.sp write every device in
plain numbers, one line each width (no alterparam, no w={k}); the tables
then equal the op points (6.5578 nA both). Project netlists that compute a
width or length in braces at a bin edge may take the lower bin: write
device sizes as numbers.
