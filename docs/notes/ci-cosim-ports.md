# CI: d_cosim port widths and output delay

Seen (tests/cases/cosim/, the logic bench's 40-bit case and CI's smoke
deck, ngspice 45 with Icarus through simulation="ivlng"):
- A 40-bit word in ports of 8 and 32 bits comes back whole: ten patterns,
  bits above 31 set alone and against different low bits, no x.
- The same word in one 40-bit port: ngspice warns "mismatched
  XSPICE/co-simulator input counts: 40/0", the module's x flag rises after
  the first change, bit 39 comes back 1 where 0 was sent, and the 20 ns
  transient had not ended after 10 CPU minutes (stopped by hand).
- d_cosim delays every output by its parameter delay, 1 ns by default; the
  echo first read 1 ns after each input change showed the previous word.

Cause: the Icarus link carries at most 32 bits a Verilog port (Olispan
known-here facts, ngspice); d_cosim's delay defaults to 1e-9 like the other
XSPICE digital models.

Fix: the deck sets delay=10e-12 and the case splits the word into 32-bit
ports; tests/cases/cosim/run.sh bounds the run by a 20 s timeout and fails
on ngspice's mismatch warning, so a wide port fails the smoke test in
seconds rather than hanging CI. For the loop decks: a d_cosim model line
without delay adds 1 ns to every logic output (codes, mod, lock).
