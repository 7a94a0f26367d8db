# divider: range extension and a fixed out edge

Seen (behavioural cycle model of the chain, before the transistors, in
build/scratch; then confirmed by benches/divider.sp): with the textbook
extension, mi2 = c3 OR /mod4, counts went wrong at every mode change
(20 -> 8 counted 12; 15 <-> 16 off by 1 to 8), and with out taken from the
fall of cell 1's modulus output every count moved by mod0 of the next word
(count = M(k) + mod0(k+1) - mod0(k)).

Causes:
- In the 8-15 mode cell 3 runs free, so when mod4 turns on, its phase is
  arbitrary. mod4 is also read at a different input edge than mod0-mod2, and
  in the 16-31 mode cell 3 reads mod3 four input periods before the rest. So
  a word's bits land in two different counts.
- The fall of cell 1's modulus output comes 1 + mod0 input periods after
  cell 0's read, so the out edge moves with mod0.

Fix:
- mod3 and mod4 are copied into two flops (x, /m) on the rise of c2, which
  comes at the same input edge (E-3) at which cell 2 reads mod2. Cell 3
  swallows from x, so mod3 is read together with mod2.
- In the 8-15 mode cell 3 parks in its "modulus output high" state
  (a3 = 0, c3 = 1; a3+ = NOR(a3, c3.(x + /m)), c3+ = a3 + c3./m), which
  makes mi2 = 1 with no OR gate. It leaves that state exactly as a
  four-cell frame would.
- out is a static flop on the input clock, o+ = a0.c1 + c0. It rises at
  the input edge where cell 0 reads mod0, a fixed offset from c2, and stays
  high for 2 input periods.

Result: in the cycle model, every count is right from any start state
after 3 counts, for 400 random words and write delays of 0 to 5 input
periods. On transistors, benches/divider.sp counts zero errors at tt, slow
and fast.
