* Rectifier bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bridge.spice
.include ../cells/comparator.spice
.include ../cells/store.spice
.option klu
.param vpk=3.2 fc=1.78e6 tc={1/fc}
.csparam tstop={120*tc}

* piezo, 2 kOhm on each terminal
vpiezo sp sn sin(0 {vpk} {fc})
rpzp sp spr 2k
vsensep spr pzp 0
rpzn sn snr 2k
vsensen snr pzn 0
rfloat sn 0 100meg

* rectifier and store, 1 uA into each comparator bias
xbridge pzp pzn vrect gatep gaten 0 bridge
xcmpp pzp vrect gatep ibp 0 0 comparator
xcmpn pzn vrect gaten ibn 0 0 comparator
xstore vrect 0 store
ibiasp ibp 0 1u
ibiasn ibn 0 1u

* load: 23 uA in the resistor at 2.3 V, and a modulator step of 26 and 48 uA every 16 cycles
* The step only starts once the store holds 1 V, so the empty store is not pulled below ground.
rload vrect 0 100k
vlevel level 0 pulse(26u 48u {16*tc} 10n 10n {16*tc-10n} {32*tc})
bload vrect 0 i = v(level) * min(max(v(vrect) - 0.5, 0), 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(vrect) v(gatep) v(gaten) i(vsensep) i(vsensen) v(level)
tran 5n $&tstop
let pz = v(pzp) - v(pzn)
let pzp = v(pzp)
let pzn = v(pzn)
let vrect = v(vrect)
let gatep = v(gatep)
let gaten = v(gaten)
let ipzp = i(vsensep)
let ipzn = i(vsensen)
let load = v(level)
wrdata rectifier.txt pz pzp pzn vrect gatep gaten ipzp ipzn load
rusage all
.endc
.end
