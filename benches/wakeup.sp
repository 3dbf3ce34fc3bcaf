* Wake-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* a 224-cycle pulse, a 20 us gap, and a second pulse cut at cycle 48
* The first pulse is long enough for its final envelope, the second for its first chop phase.
.param gap=20u n1=224 n2=48 t1={t0 + n1*tc + gap}
bpiezo sp sn v = (time > t0 && time < t0 + n1*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : (time > t1 && time < t1 + n2*tc) ? {vpk}*sin(2*pi*fc*(time - t1)) : 0

* +10 mV throughout
velp ep 0 5m
veln en 0 -5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(xchip.vrect) v(xchip.vdd) v(xchip.chopa) v(xchip.chopb) v(xchip.por_n) i(vsense) v(ep) v(en) v(xchip.gatep) v(xchip.gaten) v(xchip.clk) v(xchip.xpor.dgate) v(xchip.clear) v(xchip.xldo.nb) v(xchip.xldo.vb) v(xchip.xldo.gate) v(xchip.xldo.hold) v(xchip.xldo.tail) v(xchip.ib_ldo) v(xchip.xldo.d) v(xchip.xpor.qb) v(xchip.xpor.ok) v(xchip.xpor.co) v(xchip.xpor.cd) v(xchip.xpor.above) v(xchip.xpor.validb) v(xchip.xpor.lowb) v(xchip.xpor.rel) v(xchip.xpor.ab) v(xchip.xpor.a) v(xchip.xpor.bb) v(xchip.xpor.nzb) v(xchip.xpor.p) v(xchip.xpor.pb) v(xchip.xpor.validq) v(xchip.xpor.vl) v(xchip.xpor.vlb) v(xchip.xpor.sr1) v(xchip.xpor.sr2) v(xchip.xpor.sr3) v(xchip.xpor.sr4) v(xchip.xpor.sr5) v(xchip.xpor.sr6) v(xchip.xpor.sr7) v(xchip.xcmpp.nb) v(xchip.ib_cmp1) v(xchip.xcmpp.armed) v(xchip.xcmpp.hold) v(xchip.xcmpp.holdb) v(xchip.xcmpp.no) v(xchip.xcmpp.n1) v(xchip.xcmpp.drv) v(xchip.xcmpp.na) v(xchip.xcmpp.ns) v(xchip.xcmpp.mc) v(xchip.xcmpp.ma) v(xchip.xcmpp.unbiased) v(xchip.xcmpn.nb) v(xchip.ib_cmp2) v(xchip.xcmpn.armed) v(xchip.xcmpn.hold) v(xchip.xcmpn.holdb) v(xchip.xcmpn.no) v(xchip.xcmpn.n1) v(xchip.xcmpn.drv) v(xchip.xcmpn.na) v(xchip.xcmpn.ns) v(xchip.xcmpn.mc) v(xchip.xcmpn.ma) v(xchip.xcmpn.unbiased)
tran 5n 174.81u
let pz = v(pzp) - v(pzn)
let vrect = v(xchip.vrect)
let vdd = v(xchip.vdd)
let chopa = v(xchip.chopa)
let chopb = v(xchip.chopb)
let porn = v(xchip.por_n)
let ipz = i(vsense)
let vin = v(ep) - v(en)
let gatep = v(xchip.gatep)
let gaten = v(xchip.gaten)
let clk = v(xchip.clk)
let dgate = v(xchip.xpor.dgate)
let clear = v(xchip.clear)
* nodes that time the release, read at each later arrival
let res_store = v(xchip.vrect)
let res_vdd = v(xchip.vdd)
let res_ldo_bias = v(xchip.xldo.nb)
let res_ldo_cascode = v(xchip.xldo.vb)
let res_ldo_gate = v(xchip.xldo.gate)
let res_ldo_hold = v(xchip.xldo.hold)
let res_ldo_tail = v(xchip.xldo.tail)
let res_ldo_bias_in = v(xchip.ib_ldo)
let res_ldo_mirror = v(xchip.xldo.d)
let res_por_latch = v(xchip.xpor.qb)
let res_por_output = v(xchip.por_n)
let res_por_enable = v(xchip.xpor.ok)
let res_por_compare = v(xchip.xpor.co)
let res_por_compare_mirror = v(xchip.xpor.cd)
let res_por_above = v(xchip.xpor.above)
let res_por_valid = v(xchip.xpor.validb)
let res_por_low = v(xchip.xpor.lowb)
let res_por_release = v(xchip.xpor.rel)
let res_por_sample = v(xchip.xpor.ab)
let res_por_sampled = v(xchip.xpor.a)
let res_por_pass = v(xchip.xpor.bb)
let res_por_pzn_clock = v(xchip.xpor.nzb)
let res_por_pzp_clock = v(xchip.xpor.pb)
let res_por_valid_level = v(xchip.xpor.validq)
let res_por_valid_sampled = v(xchip.xpor.vl)
let res_por_valid_held = v(xchip.xpor.vlb)
let res_por_count_1 = v(xchip.xpor.sr1)
let res_por_count_2 = v(xchip.xpor.sr2)
let res_por_count_3 = v(xchip.xpor.sr3)
let res_por_count_4 = v(xchip.xpor.sr4)
let res_por_count_5 = v(xchip.xpor.sr5)
let res_por_count_6 = v(xchip.xpor.sr6)
let res_por_count_7 = v(xchip.xpor.sr7)
let res_cmpp_bias = v(xchip.xcmpp.nb)
let res_cmpp_bias_in = v(xchip.ib_cmp1)
let res_cmpp_arm = v(xchip.xcmpp.armed)
let res_cmpp_hold = v(xchip.xcmpp.hold)
let res_cmpp_hold_inverse = v(xchip.xcmpp.holdb)
let res_cmpp_decision = v(xchip.xcmpp.no)
let res_cmpp_inverter = v(xchip.xcmpp.n1)
let res_cmpp_drive = v(xchip.xcmpp.drv)
let res_cmpp_reference = v(xchip.xcmpp.na)
let res_cmpp_steered = v(xchip.xcmpp.ns)
let res_cmpp_clamp = v(xchip.xcmpp.mc)
let res_cmpp_arm_sink = v(xchip.xcmpp.ma)
let res_cmpp_unbiased = v(xchip.xcmpp.unbiased)
let res_cmpp_gate = v(xchip.gatep)
let res_cmpn_bias = v(xchip.xcmpn.nb)
let res_cmpn_bias_in = v(xchip.ib_cmp2)
let res_cmpn_arm = v(xchip.xcmpn.armed)
let res_cmpn_hold = v(xchip.xcmpn.hold)
let res_cmpn_hold_inverse = v(xchip.xcmpn.holdb)
let res_cmpn_decision = v(xchip.xcmpn.no)
let res_cmpn_inverter = v(xchip.xcmpn.n1)
let res_cmpn_drive = v(xchip.xcmpn.drv)
let res_cmpn_reference = v(xchip.xcmpn.na)
let res_cmpn_steered = v(xchip.xcmpn.ns)
let res_cmpn_clamp = v(xchip.xcmpn.mc)
let res_cmpn_arm_sink = v(xchip.xcmpn.ma)
let res_cmpn_unbiased = v(xchip.xcmpn.unbiased)
let res_cmpn_gate = v(xchip.gaten)
wrdata channel.txt pz vrect vdd chopa chopb porn ipz vin gatep gaten clk dgate clear res_store res_vdd res_ldo_bias res_ldo_cascode res_ldo_gate res_ldo_hold res_ldo_tail res_ldo_bias_in res_ldo_mirror res_por_latch res_por_output res_por_enable res_por_compare res_por_compare_mirror res_por_above res_por_valid res_por_low res_por_release res_por_sample res_por_sampled res_por_pass res_por_pzn_clock res_por_pzp_clock res_por_valid_level res_por_valid_sampled res_por_valid_held res_por_count_1 res_por_count_2 res_por_count_3 res_por_count_4 res_por_count_5 res_por_count_6 res_por_count_7 res_cmpp_bias res_cmpp_bias_in res_cmpp_arm res_cmpp_hold res_cmpp_hold_inverse res_cmpp_decision res_cmpp_inverter res_cmpp_drive res_cmpp_reference res_cmpp_steered res_cmpp_clamp res_cmpp_arm_sink res_cmpp_unbiased res_cmpp_gate res_cmpn_bias res_cmpn_bias_in res_cmpn_arm res_cmpn_hold res_cmpn_hold_inverse res_cmpn_decision res_cmpn_inverter res_cmpn_drive res_cmpn_reference res_cmpn_steered res_cmpn_clamp res_cmpn_arm_sink res_cmpn_unbiased res_cmpn_gate
rusage time accept totiter
.endc
.end
