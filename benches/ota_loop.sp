* OTA differential and common-mode loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/chopper.spice
.include ../cells/ota.spice
.include ../cells/modulator.spice
.param vdd=1.8 vrect=2.6

* supplies, bias and phases
vdd vdd 0 {vdd}
vrect vrect 0 {vrect}
iota ib_ota 0 1u
imod ib_mod 0 1u
vchopa chopa 0 {vdd}
vchopb chopb 0 0
vphi1 phi1 0 0
vphi2 phi2 0 0
ven en 0 {vdd}

* electrodes through their source resistance
vsig sig 0 dc 0 ac 0
esp ep 0 sig 0 0.5
esn en_src 0 sig 0 -0.5
rsp ep vinp 10k
rsn en_src vinn 10k

xchop vinp vinn cinp cinn chopa chopb phi2 0 chopper
xota cinp cinn outp outn vdd ib_ota phi1 phi2 0 ota
xmod outp outn vrect vdd ib_mod en 0 modulator

* Hold the input gates at the precharge level in place of the open switches.
* Without it they see only leakage and gmin, about 4 pA/V, and an operating
* point with them 0.5 V low and the input pair cut off still meets the 1 pA
* current tolerance. 10 GOhm is 100 times the input capacitors' impedance at 100 Hz.
rhp xota.vref xota.gp 10g
rhn xota.vref xota.gn 10g

* Tian probes in the feedback paths and at the tail gate, driver side first
vfa xota.xrfa.rb xota.gp dc 0 ac 0
ifa 0 xota.xrfa.rb dc 0 ac 0
vfb xota.xrfb.rb xota.gn dc 0 ac 0 180
ifb 0 xota.xrfb.rb dc 0 ac 0 180
vcm xota.xrgc.rb xota.cmg dc 0 ac 0
icm 0 xota.xrgc.rb dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(xota.gp) i(vdd) v(xota.xrfa.rb) i(vfa) v(xota.xrgc.rb) i(vcm)

* hand each loop to its probe
alter r.xota.xrfa.rbody resistance=1e12
alter r.xota.xrfb.rbody resistance=1e12
alter r.xota.xrgc.rbody resistance=1e12
op
let vocm = (v(outp)+v(outn))/2
echo "output common mode: $&vocm V, gate bias: $&v(xota.gp) V"

* closed-loop gain from the electrodes
alter vsig acmag=1
ac dec 20 100 1e9
let acl = v(outp)-v(outn)
let acl_db = db(acl)
let gain = mag(acl[20])
meas ac f3 when acl_db=(acl_db[20]-3) fall=1
let tau_us = 1e6/(2*pi*f3)
echo "closed-loop gain: $&gain at 1 kHz, -3 dB at $&f3 Hz, time constant $&tau_us us"
alter vsig acmag=0

* differential loop, antisymmetric injection
alter vfa acmag=1
alter vfb acmag=1
ac dec 20 100 1e10
let vx2 = v(xota.xrfa.rb)
let ix2 = i(vfa)
alter vfa acmag=0
alter vfb acmag=0
alter ifa acmag=1
alter ifb acmag=1
ac dec 20 100 1e10
let td = -1/(1-1/(2*(ac2.ix2*v(xota.xrfa.rb) - ac2.vx2*i(vfa)) + ac2.vx2 + i(vfa)))
let td_db = db(td)
let td_ph = 180/pi*cph(td)
meas ac fd when td_db=0 fall=1
meas ac phd find td_ph at=fd
let pmd = 180 + phd
let lowd = td_db[0]
echo "differential loop: $&pmd deg margin at $&fd Hz, $&lowd dB at 100 Hz"
alter ifa acmag=0
alter ifb acmag=0

* common-mode feedback loop
alter vcm acmag=1
ac dec 20 100 1e10
let vx4 = v(xota.xrgc.rb)
let ix4 = i(vcm)
alter vcm acmag=0
alter icm acmag=1
ac dec 20 100 1e10
let tc = -1/(1-1/(2*(ac4.ix4*v(xota.xrgc.rb) - ac4.vx4*i(vcm)) + ac4.vx4 + i(vcm)))
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
meas ac fc when tc_db=0 fall=1
meas ac phc find tc_ph at=fc
let pmc = 180 + phc
let lowc = tc_db[0]
echo "common-mode loop: $&pmc deg margin at $&fc Hz, $&lowc dB at 100 Hz"

let pmd = ac3.pmd
echo "phase_margin_deg = $&pmd"
echo "cmfb_phase_margin_deg = $&pmc"
.endc
.end
