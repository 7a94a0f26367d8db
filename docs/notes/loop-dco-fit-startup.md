# The DCO fit read the ring during its bias start-up

**Seen.** In the first ten-cycle transistor run T2 (N = 20, tt) the DCO ran
at 1048 MHz where the fit had put 1000 MHz; the wrapped detector saw the
48 MHz error as a slow drift of −0.04 UI a cycle (the alias at 21 × 50 MHz)
and the tuning word walked the wrong way.

**Cause.** The fit decks started with `uic`: vbp began at 0 V and the bias
took about 30 ns to settle, so the header, and the frequency read over the
first 20 ns, were not the circuit's steady state (1000.5 MHz read against
1048.6 MHz after 50 ns). The transistor loop decks started the same way, and
their control pins floated at mid-rail until the co-simulation's first event.

**Fix.** Fit and loop decks start from the operating point, `.ic` only kicks
the ring, and the fit reads the DCO after its bias has settled. (This note
first said that the logic's bridges hold each bit at its reset value until
the first event, through `out_undef`; they do not, see the note
"loop-t-ring-start". The fits now read the DCO at the time the loop closes.)
