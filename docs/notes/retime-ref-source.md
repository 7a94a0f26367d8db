# retime: REF from refbuf moved 1.28 ps per ps of source delay at slow

Cause: the first retime bench drove d from refbuf itself, started from its
DC operating point. refbuf's Schmitt node xn (0.5 pF, recharged by a source
follower) is still settling during the first nanoseconds, so refbuf's delay
depended on when the REF edge came: at slow a 1 ps step of the source delay
moved REF by 1.28 ps, which distorts the offset axis of the sweep.

Fix: the retime bench drives d through two inverters sized as refbuf's
pre-driver and driver (same output edge, ~45 ps at tt, same ref load), so
the offset is time-invariant (1.000 ps per ps); refbuf's own bench measures
after ten cycles of warm-up.
