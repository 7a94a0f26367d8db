# The N step of 1/8 slips cycles

**Seen.** The first loop (`make behav`: behavioural DCO, TDC and divider,
logic co-simulated) and the logic bench both slip cycles after the R10 step
of N from 19.875 to 20: the tuning word saw-tooths for over a microsecond.

**Cause.** A step of 1/8 in N is a phase ramp of 0.125 UI a reference cycle.
With α = 7/32, ρ = 1/256 and the loop's latency L(z) = C(z)·z⁻²/(1 − z⁻¹),
the linear loop's phase error peaks at 0.52 UI (0.49 UI with one cycle less
of latency), past the wrapped detector's ±½ UI. The design review's R10 took
the peak as about 0.25 UI; that figure does not hold for this filter.

**Fix (open).** agree_freq stays pending. Candidates for the next issue: a
frequency feed-forward of N changes into the tuning word (ΔN·kinv), which
the spread's triangle wants anyway, or a step of 1/16 (peak about 0.26 UI)
if the row is revised. The settling run in CI stops before the step;
`LOOP_STEP=1` adds the step and its 1.5 µs tail.
