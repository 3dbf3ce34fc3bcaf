* Bridge forward drop at 0.5 mA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bridge.spice
.param vdd=1.8 vrect=2.6

* store held at the corner's VRECT
vrect vrect 0 {vrect}

* pzp pass device on as the comparator drives it, pzn pass device off
vgatep gatep 0 0
vgaten gaten vrect 0

* piezo current into pzp and out of pzn, through the pzn ground device
ipiezo pzn pzp 0.5m

xbridge pzp pzn vrect gatep gaten 0 bridge

.control
set num_threads=1
save v(pzp) v(pzn) v(vrect)
op
let pass = 1000 * (v(pzp) - v(vrect))
let ground = -1000 * v(pzn)
let drop = pass + ground
echo "pass_drop_mv = $&pass"
echo "ground_drop_mv = $&ground"
echo "drop_mv = $&drop"
.endc
.end
