Olispan kit check: the SKY130 combined library loads and its core devices conduct
* CI's first step (make smoke, tb/smoke.sh), before anything long: it fails in
* seconds where the kit is missing or ngspice can't read it, instead of after
* minutes of fits. tb/smoke.sh writes build/smoke/kit.lib.spice, one line:
*   .lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* (ngspice does not expand $PDK_ROOT in a deck), the library the benches use
* through signoff's header.
* One nfet_01v8 and one pfet_01v8, W = 1 um, L = 0.15 um, each at |Vgs| = |Vds|
* = 1.8 V, 27 C, typical corner. Prints kit_nfet_ua and kit_pfet_ua, their drain
* currents (from the source-side 0 V sources);
* tb/smoke.sh checks each lies in a broad band around the kit's typical
* figures (a wrong unit or a model that did not load lands far outside).
.include build/smoke/kit.lib.spice
.temp 27
Vdd vdd 0 1.8
Vsn sn 0 0
Vsp sp vdd 0
Xn vdd vdd sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit check: one unit device
Xp 0 0 sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit check: one unit device
.control
set num_threads=1
op
let kit_nfet_ua = i(vsn) * 1e6
let kit_pfet_ua = -i(vsp) * 1e6
echo "kit_nfet_ua = $&kit_nfet_ua"
echo "kit_pfet_ua = $&kit_pfet_ua"
.endc
.end
