# dco: ring length against the wire-load rule

Cause: with ring inverters at L = 0.25-0.3 um (flicker), the node's own gate
load set C_min, and the wire estimate (1.2 C_min a node) scales with it, so
at slow (ss, 1.71 V, 125 C) the all-off ring with wire 1.2 reached only
930-985 MHz (< 1020): more width or header does not help, since C_min grows
with the drive. Fix: ring L = 0.18 um (wn 22, wp 44) takes C_min from ~280 to
~200 fF; slow, wire 1.2 now reaches 1276 MHz. The header keeps L = 0.5 um.

Since: C_min was re-derived (note dco-cmin-rederived), the ring went to
L = 0.15 um, and header 3 with wire 1.2 at slow fell to 992 MHz; with the
header legs resized it reaches 1034 MHz (note dco-range-w12).
