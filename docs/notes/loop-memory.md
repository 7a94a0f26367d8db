# The loop runs ran the machine out of memory

**Seen.** With the three corners' loop benches side by side (nine ngspice
runs), the kernel killed ngspice runs for memory: each ten-cycle run held
about 3 GB, and a settling run had reached 7 GB.

**Cause.** Without `save`, ngspice keeps every node's and branch's vector
for the whole run: some 3,000 vectors a run over 10^5 time points.

**Fix.** Each loop deck saves only what the measurements read (REF, the DCO
node, the divider, the tuning and modulus words, the analog supply's
current).
