# T runs at slow: the DCO still settles when the loop closes

**Failure.** In the CI run of commit 4e7ca36 (.ci/run on a clean clone),
T1 and T2 at slow read their open-loop DCO 3.7 and 4.8 MHz below N·f_ref in
their first probes, although the fit deck had put the preset words within
0.3 MHz.

**Cause.** The T deck starts from the operating point with en low (the
logic's outputs cross d_cosim as 0 until its first event, note
loop-op-start), so the bias and the ring start at t ≈ 0 and the bias
settles slowly at slow. The probes' DCO frequency in 30 ns windows from the
same CI run (build/signoff/olispan/spec/loop/slow/t1_probe1 and t2_probe1,
read from their wave.txt): T1 784.2 MHz at 210-240 ns, 789.8, 792.1, 793.0,
793.5 and 793.6 MHz at 330-360 ns; T2 987.9, 994.7, 997.7, 998.9, 999.5,
999.7 MHz over the same windows. The loop closes at REF edge 11, about
300 ns, while the DCO is still rising by ~1 MHz every 30 ns; the fit deck,
whose bias is on from t = 0, reads the settled ring.

**Fix (next).** The specification lets the transistor runs start "from
preset codes and voltages": preset the bias and the ring's supply (.ic on
vbp and vv at their running values, taken from the fit deck at the same
codes) so that the T deck starts near its operating state, or close the
loop later at a cost of about 20 ns of simulation a cycle waited. Not done
in this issue's time.
