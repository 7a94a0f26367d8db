# CI: the loop bench stopped at its 60-minute limit at fast

**Failure.** CI on a clean clone of commit c4b6957 (.ci/run, 8 cores) took
65 minutes. The loop bench ran its three corners side by side from minute 6;
at fast, run S had reached 1.87 of its 2.03 µs (the logic's lock rose at
1.03 µs) when signoff stopped the bench at 60 minutes, so nothing of fast
was recorded, although T1 and T2 had ended there (0 count errors each, one
sign error each). At tt S took 45.4 minutes and at slow 37.9.

**Cause.** Nine simulations shared eight cores for the first ~50 minutes:
three S runs and, for each corner, T1 and T2 with their open-loop probes
(preset reads 1-2 minutes, probes 8-9 minutes each, runs 14-16 minutes).
Each S run needs about 100 reference cycles (loop closed at REF edge 13,
lock 32 cycles after the phase settles, 1 µs hold), so the fast corner,
whose lock rose last, ran out of time. The loop bench's CPU was 354 minutes.

**Next.** Fewer simulated devices or points on S's path (S is ~1,900
devices, the TDC 1,703 of them), a cheaper T preparation (the probes cost
as much as the T run), and no wider step: the 50 ps ceiling already costs
the TDC 4% (note loop-s-step-ceiling). Not done in this issue's time.

**This issue, second look.** Run S alone at fast (build/w1s-fast,
`LOOP_RUNS=s signoff sim signoff/olispan.toml loop --corner fast`, on a
machine shared with other runs) reached 1.85 of its ~2.03 µs in the bench's
60 minutes (fits 10 minutes at reltol 1e-4, since reverted): S at fast
costs about 45-50 minutes even alone, so only S's own path may use its
core. Where S's points come from (runs in build/scratch/osc, not kept):
d_osc and its output bridge alone take 38 points a nanosecond at a 50 ps
ceiling (breakpoints at each edge's start and end), 32 at 100 ps; an
analogue phase-integrating oscillator instead of d_osc was not cheaper in a
400 ns copy of S; S itself takes ~42 points a nanosecond while REF is high
and ~56 while it is low (CI run's tt S). Changes: every run that is not on
S's path (the T runs' preset reads, probes and runs, and the T runs' fine
tables) runs at nice 10; the band sweep runs as four decks side by side;
the T preparation repeats its last probe exactly instead of moving REF
after it (note loop-t-runs-start).

**CI run of commit 4e7ca36** (.ci/run on a clean clone, 65 minutes, SIGNOFF
FAIL). The loop bench again hit its 60-minute limit, now at tt and fast:
- S ran at nice 0 against the T runs at nice 10 and still simulated only
  ~37 ns a minute at fast (47 at tt, 52 at slow): S at fast reached 1.948
  of its ~2.03 µs. S at tt had ended (1.988 µs, 40.6 CPU minutes), but the
  bench prints when all its runs end, and T1, T2 at tt (two probes of
  ~14 minutes each at nice 10, then the runs) were still running; at fast
  the T runs never left their preset reads. At slow everything ended: S
  34.1 minutes, the T runs 20 minutes after 3.6 + 2 × 14 minutes of
  preparation.
- So the bench needs, in order: S at fast ~30% cheaper (it is ~58 minutes
  alone: fewer devices on S's path, e.g. the TDC flops' SR latches, 8 of
  each tap's 19 devices, if the logic reads q while REF is high; or a
  cheaper lock indicator count); T preparation that fits beside S (one
  probe where the first start is right: preset voltages so the T deck
  starts settled, note loop-t-bias-settle); and figures printed per run as
  each ends, so a run still going does not take the others' figures with
  it. Not done in this issue's time.

**This issue, third look.** Changes (notes loop-s-cost, loop-t-bias-settle,
loop-t-runs-start):
- S: the deck's vntol 0.1 mV and abstol 0.1 nA (12% less CPU, the logic's
  readings alike) and the lock indicator over 16 cycles instead of 32, so
  S ends ~0.32 µs earlier;
- T: the deck starts settled (the logic's reset state at the operating
  point, the bias voltages preset), its open-loop part is its own probe
  (no probe decks; a run outside the bounds runs once more), it ends ten
  cycles after the loop closes, and REF's first edge comes 40 ns earlier.
Dev runs (signoff sim ... loop: the whole bench at fast, build/dev/lfast;
T1 and T2 only at tt and slow, build/dev/ttt, tslow2; all three side by
side with three divider benches at nice 15 on 8 cores): at fast S closed
0.276 UI from its final phase, settled in 0.310 µs, lock rose at
0.688 µs, the run ended at 1.688 µs after 33.8 minutes (69.6 points a
nanosecond, 5.1 iterations a point); T1 and T2 at fast 23.5 and 24.1
minutes after preset reads of 1.5 minutes; at tt and slow the T runs took
16-18 minutes. Every T run passed on its first try.

CI run of commit b47f327 (.ci/run on a clean clone, 8 cores): 42 minutes
wall, 268.6 CPU minutes for make test, SIGNOFF OPEN. The loop bench started
at minute 4 and took 32.0, 28.8 and 38.4 minutes at tt, slow and fast
(sampled CPU 223.5 minutes for the three); S 28.6, 25.5 and 34.7 minutes,
T1 and T2 16.7-25.5 minutes each, every T run on its first try; lock_tt,
lock_all, lock_freq, lock_count, lock_sign and power met (README).

Logic issue: the CI run of 9ec6031 took 62 minutes (the loop bench 53.5
minutes at fast: S 47.1, T1 34.2, T2 35.6, with the same 69.7 points a
nanosecond and 5.13 iterations a point as before) on a machine that ran
every deck slower that hour: the dco bench 38.5 CPU minutes and duty 27.4
against 25.2 and 18.7 in the CI of b47f327, decks the logic does not enter,
and `make sta` 52 s against 40 s that morning. The CI run of 912a325 took 45
minutes (loop 37.5 minutes at fast: S 33.3, T1 24.9, T2 26.0; dco 31.8, duty
24.1 CPU minutes). The logic's co-simulation costs little against the
decks: Icarus runs 3 us of the loop top with the behavioural blocks in
1.6 s (0.5 s for the landed logic).

**Loop-model issue, first part (a CI that lands).** A rerun of ab99f13's
CI on a machine shared with other work had failed at 70 minutes with the
loop bench at its 60-minute limit, while the runs themselves were healthy:
a limit near the idle wall fails on a slower or busier machine. Every
bench's minutes is now a hang guard at about twice its run's wall (the
loop's 108, the most that still ends inside CI's 120 minutes from the
loop's start in signoff's queue), and .ci/run prints each bench's longest
run beside its guard and the critical path. The work of the previous
session (pseudo-differential TDC with a start delay), whose CI took 72
minutes and was refused, is kept apart for the TDC's flop issue (git
branch parked/stop19); this part carries over only d_cosim's 60 ps output
delay and the trace's missed-edge check (note loop-cosim-dropped-clock).
CI run of acfda02 (.ci/run on a clean clone, 8 cores, nothing else on the
machine): green in 69 minutes, 443.7 CPU minutes; the loop bench from
minute 7.0 to 64.8, S at fast 50.0 minutes on the critical path (README,
CI row; pending ci-time).
