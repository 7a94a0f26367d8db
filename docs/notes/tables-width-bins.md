# tables: a 1 um unit does not size a wide device

Seen: the sizing tables were planned at W = 1 um, a wider device sized by
scaling the current a micron (Olispan specification, section Analog blocks:
gm/ID tables that ngspice sweeps at each corner). One ngspice op point of a
single pfet_01v8, W = 4 um, L = 0.5 um, at tt, |Vsg| = 1.16 V, |Vsd| = 0.9 V,
gave 11.8 uA where four 1 um units gave 17.0 uA: 30% less. Over the four
devices and lengths, the current a micron at a fixed Vgs moves with W from
0.46x (pfet_01v8, L = 2, W = 28.6 against 1) to 2.3x (nfet_01v8_lvt,
L = 0.15, W >= 7 against 1). Schematic figures, scratch decks at tt.
Cause: the kit's models are binned in width (bins start at 0.42, 0.55, 1,
3, 5 and 7 um); each bin has its own threshold and mobility terms, so the
current a micron is not the same at each width. The bins join at their
edges to within about 1% (op points at W = 0.9999 and 1.0, 2.9999 and 3.0,
and so on), and inside a bin the current a micron follows 1/W (W = 2 from
W = 1 and 3 to 0.3% for nfet_01v8, L = 0.15, tt).
Fix: the device tables sweep each device and length at W = 0.42, 0.55, 1,
3, 5, 7 and 100 um, one finger each; the reader interpolates in 1/W
between them and solves for the width that carries the current. Checked
against direct op points at the reader's width and Vgs at every corner
(build/tables/<corner>/ of make tables): the current within 0.6%, most
within 0.1%. The tables grew to about 160 kB a corner.
