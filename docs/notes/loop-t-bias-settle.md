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

**Fix (this issue, third look).** Copies of T1's deck at slow from the CI
run's folders (build/dev/tx, to ~470 ns or ~320 ns, DCO frequency from the
deck's own edges in 20-40 ns windows):
- b0, as CI ran it: the ring's first edge at 52.5 ns (en low at the
  operating point), 761 MHz at 160-200 ns, 793.5 at 280-320, 794.57 from
  ~480 ns;
- b1, with .ic on vbp, the bias's mirror node na and the ring's supply vv
  at the fit deck's values: first edge at 0.6 ns, but vbp jumped 12 mV when
  en rose at 0.16 ns (the pull-up that holds vbp at vdd while en is low, and
  the bias's resistor path opening) and the ring ran 757 MHz at 0-40 ns,
  794.44 at 200-240;
- b3, the operating point in the logic's reset state (each pin's bridge
  reads the logic's bit ORed with its reset value until 0.5 ns: d_cosim
  gives 0 until the logic's first event), no .ic: 786 MHz at 0-20 ns,
  794.44 at 120-160, as the fit deck (which also starts with en high);
- b2, both: 794.56-794.66 MHz in every window from 0 to 320 ns (the fit
  deck reads 794.55 at 280-340 ns);
- b4, as b2 with vntol 0.1 mV and abstol 0.1 nA: the same frequencies within
  0.01 MHz, 9% less CPU (7.2 against 7.9 minutes).
So the T deck now starts as b4 (loop_t.sp); the fit deck that reads the
preset word starts from its fine table's bias voltages the same way, so its
edges place REF for a deck that runs as it does, and REF's first edge moves
from 70-90 ns to 30-50 ns. A T run's open-loop part is deterministic, so it
serves as its own probe: the probes are gone, and a run whose open-loop part
falls outside the bounds (0.48 MHz, start error 0.08-0.30 UI of the placed
sign) is run once more with word and REF moved.
