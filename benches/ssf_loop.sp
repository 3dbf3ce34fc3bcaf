* Modulator follower and replica loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/modulator.spice
.param vdd=1.8 vrect=2.6

* supplies and bias
vdd vdd 0 {vdd}
vrect vrect 0 {vrect}
iib ib 0 1u
ven en 0 {vdd}

* OTA outputs at their common mode
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

xmod inp inn vrect vdd ib en 0 modulator

* Tian probes at the series gate resistors, driver side first
vfn xmod.xrgn.rb xmod.gn dc 0 ac 0
ifn 0 xmod.xrgn.rb dc 0 ac 0
vfp xmod.xrgp.rb xmod.gp dc 0 ac 0
ifp 0 xmod.xrgp.rb dc 0 ac 0
vrp xmod.xrgt.rb xmod.tg dc 0 ac 0
irp 0 xmod.xrgt.rb dc 0 ac 0

.control
set num_threads=1
save v(xmod.tg) v(xmod.xrgn.rb) i(vfn) v(xmod.xrgp.rb) i(vfp) v(xmod.xrgt.rb) i(vrp)

* open the resistor bodies so that each probe carries its loop
alter r.xmod.xrgn.rbody resistance=1e12
alter r.xmod.xrgp.rbody resistance=1e12
alter r.xmod.xrgt.rbody resistance=1e12
op
echo "triode gate: $&v(xmod.tg) V"

* follower loop, mirror side
alter vfn acmag=1
ac dec 20 10 1e10
let vx1 = v(xmod.xrgn.rb)
let ix1 = i(vfn)
alter vfn acmag=0
alter ifn acmag=1
ac dec 20 10 1e10
let tn = -1/(1-1/(2*(ac1.ix1*v(xmod.xrgn.rb) - ac1.vx1*i(vfn)) + ac1.vx1 + i(vfn)))
let tn_db = db(tn)
let tn_ph = 180/pi*cph(tn)
meas ac fn when tn_db=0 fall=1
meas ac phn find tn_ph at=fn
let pmn = 180 + phn
alter ifn acmag=0

* follower loop, other side
alter vfp acmag=1
ac dec 20 10 1e10
let vx3 = v(xmod.xrgp.rb)
let ix3 = i(vfp)
alter vfp acmag=0
alter ifp acmag=1
ac dec 20 10 1e10
let tp = -1/(1-1/(2*(ac3.ix3*v(xmod.xrgp.rb) - ac3.vx3*i(vfp)) + ac3.vx3 + i(vfp)))
let tp_db = db(tp)
let tp_ph = 180/pi*cph(tp)
meas ac fp when tp_db=0 fall=1
meas ac php find tp_ph at=fp
let pmp = 180 + php
alter ifp acmag=0

* replica loop into the triode gates
alter vrp acmag=1
ac dec 20 1 1e9
let vx5 = v(xmod.xrgt.rb)
let ix5 = i(vrp)
alter vrp acmag=0
alter irp acmag=1
ac dec 20 1 1e9
let tr = -1/(1-1/(2*(ac5.ix5*v(xmod.xrgt.rb) - ac5.vx5*i(vrp)) + ac5.vx5 + i(vrp)))
let tr_db = db(tr)
let tr_ph = 180/pi*cph(tr)
meas ac fr when tr_db=0 fall=1
meas ac phr find tr_ph at=fr
let pmr = 180 + phr

* gather the three margins; vectors live in their own plots
let pmn = ac2.pmn
let pmp = ac4.pmp
let lown = ac2.tn_db[0]
let lowp = ac4.tp_db[0]
let lowr = tr_db[0]
echo "follower loop, mirror side: $&pmn deg margin at $&ac2.fn Hz, $&lown dB at 10 Hz"
echo "follower loop, other side: $&pmp deg margin at $&ac4.fp Hz, $&lowp dB at 10 Hz"
echo "replica loop: $&pmr deg margin at $&fr Hz, $&lowr dB at 1 Hz"
let pm = pmn
if pmp < pm
  let pm = pmp
end
if pmr < pm
  let pm = pmr
end
echo "phase_margin_deg = $&pm"
.endc
.end
