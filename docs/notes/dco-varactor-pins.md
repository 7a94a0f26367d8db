# dco: varactor terminals swapped

Cause: the first bank cell was written `M node x x x` (drain on the ring node,
gate/source/bulk on the switch node), so each "varactor" was a diode-like
device hanging off the ring: the band bank moved the frequency by 1.4x with
180 um^2 of gate, less than the fine bank with a sixth of the area.
Fix: gate on the ring node, source/drain/bulk joined on x: `M x node x x`.
Check: one band LSB now moves the ring by the step its area predicts.
