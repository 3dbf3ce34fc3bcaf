* Comparator turn-off current with one pass device
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice
.param vdd=1.8 vrect=2.6 fc=1.78e6 tc={1/fc}
.csparam tstop={24*tc}
.csparam vtrip={0.1*vrect}

* store held at the corner's VRECT
vrect vrect 0 {vrect}

* terminal swinging from ground to 0.8 V above VRECT through the piezo's 2 kOhm
vpiezo sp 0 sin({(vrect + 0.8)/2} {(vrect + 0.8)/2} {fc} 0 0 -90)
rpz sp pz 2k

* pass device as drawn in the bridge, current sensed on its terminal side
vsense pz pzs 0
xmp vrect gate pzs vrect sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2

xcmp pz vrect gate ib 0 0 comparator
ibias ib 0 1u

.control
set num_threads=1
save v(pz) v(gate) i(vsense)
tran 2n $&tstop

* pass current where the gate has risen through a tenth of VRECT, last ten cycles
let worst = -1
let k = 14
while k < 24
  meas tran ioff find i(vsense) when v(gate)=$&vtrip rise=$&k
  if ioff > worst
    let worst = ioff
  end
  let k = k + 1
end
let worst_ua = 1e6 * worst
echo "turnoff_current_ua = $&worst_ua"
.endc
.end
