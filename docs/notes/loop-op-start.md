# Loop decks: the operating point they started from

**Failure.** In a T-only run of the loop bench at tt (build/w2-tt, this
issue) both probes stopped at the REF pause: "measure elast ... out of
interval", no DCO edge before 35 ns, and the deck then ran on to 1 µs with
nothing to stop it. In the CI run of commit c4b6957 the same decks had
started, but their logs show why they differed: the operating point of
most fit decks, the block-delay deck and the T decks at fast and slow (and
of T1, T2 and a fit deck at tt) came from ngspice's "true gmin stepping"
after its dynamic gmin stepping failed, and that method reports success on
points that are no DC solution (note duty-fast-start: a bit inverter at
0.57 V with 0 V in, 286 mA from vdd, vbp 0.59 V with en low).

**Cause.** A copy of the T deck run to 40 ns at tt (build/scratch/top,
not kept in git) shows what a proper operating point gives: the logic's
outputs cross d_cosim as 0 until its first event, so en is low at t = 0
(vbp 1.8 V, every header leg off, vv 0.17 V); en rises at 0.16 ns, vbp
falls to 0.70 V by 40 ns and the ring's first edge comes at 38.5 ns, after
the deck's pause at 35 ns. The decks that had started were started from
the wrong points, which happened to hold the bias on.

**Fix.** The T decks start from the state that is a DC solution and that
the logic gives (en low at t = 0, high from the logic's first event): they
pause at 60 ns, after the ring's start (38 ns at tt; the slow fit deck's
ring, from a true operating point, starts at 53 ns), and place REF's first
edge in 70-90 ns; loop_t.sp now stops with a message when the ring gave no
edge before the pause, rather than running on. The T runs simulate 30 ns
more each. The fit decks keep en high from t = 0: at tt and fast their operating
point still comes from true gmin stepping (the ring runs from t = 0), at
slow from a true point (the ring starts at 53 ns and reaches its frequency
by ~200 ns), and they are read from 160 ns (bands, which only pick the
band, from 30 ns). A fit deck started like the T deck (en rising at 0.2 ns,
reads from 200 ns; build/w3-tt, -slow, -fast) still went through true gmin
stepping at tt and fast and took the fits from ~4 to ~12 minutes of S's
path, so it was not kept. The T runs' probes of their own deck set their
word and REF whatever the fit deck's start (note loop-t-runs-start).
`.option gminsteps=0` (the duty bench's fix) was tried in the loop decks
too: at fast the fit deck's source stepping failed as well and the run
stopped (build/scratch/gmin), so it is not used there.

**This issue, later.** The T decks no longer start with en low: each pin's
bridge reads the logic's bit ORed with its reset value until 0.5 ns, so the
operating point has the logic's reset state (en high, the preset codes),
like the fit decks, and the bias, its mirror node and the ring's supply
start from the fit deck's values (.ic); the ring runs from 1 ns, REF's
first edge lies in 30-50 ns and the pause is at 20 ns (note
loop-t-bias-settle). In the dev runs (build/dev/ttt, tslow2, lfast) every
T deck's and preset read's operating point came from dynamic gmin stepping,
except one of T1's at fast, whose dynamic stepping failed and whose true
gmin stepping then "completed"; that run still read its open-loop DCO
0.025 MHz from N·f_ref before closing, on its first try.
