* Wake-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* a 256-cycle pulse, a 20 us gap, and a second pulse cut at cycle 193
* The first pulse is long enough for its final envelope, the second for its settling.
.param gap=20u n1=256 n2=193 t1={t0 + n1*tc + gap}
bpiezo sp sn v = (time > t0 && time < t0 + n1*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : (time > t1 && time < t1 + n2*tc) ? {vpk}*sin(2*pi*fc*(time - t1)) : 0

* +10 mV throughout
velp ep 0 5m
veln en 0 -5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(xchip.vrect) v(xchip.vdd) v(xchip.chopa) v(xchip.chopb) v(xchip.por_n) i(vsense) v(ep) v(en) v(xchip.gatep) v(xchip.clk) v(xchip.xpor.above) v(xchip.xpor.qo) v(xchip.xpor.qd) v(xchip.xpor.validb) v(xchip.xpor.lowb) v(xchip.xpor.ok) v(xchip.xpor.disarm) v(xchip.xpor.packet) v(xchip.xpor.enable) v(xchip.xpor.hit) v(xchip.xpor.qb) v(xchip.xpor.arm) v(xchip.xpor.taps) v(xchip.ib_ldo) v(xchip.xldo.nb) v(xchip.xldo.vb) v(xchip.xldo.tail) v(xchip.xldo.s1) v(xchip.xldo.s2) v(xchip.xldo.d) v(xchip.xldo.gate) v(xchip.xldo.hold)
tran 5n 274.3u
let pz = v(pzp) - v(pzn)
let vrect = v(xchip.vrect)
let vdd = v(xchip.vdd)
let chopa = v(xchip.chopa)
let chopb = v(xchip.chopb)
let porn = v(xchip.por_n)
let ipz = i(vsense)
let vin = v(ep) - v(en)
let gatep = v(xchip.gatep)
let clk = v(xchip.clk)
* nodes that time the release, read at each later arrival
let res_por_above = v(xchip.xpor.above)
let res_por_compare = v(xchip.xpor.qo)
let res_por_compare_mirror = v(xchip.xpor.qd)
let res_por_valid = v(xchip.xpor.validb)
let res_por_low = v(xchip.xpor.lowb)
let res_por_ready = v(xchip.xpor.ok)
let res_por_disarm = v(xchip.xpor.disarm)
let res_por_packet = v(xchip.xpor.packet)
let res_por_enable = v(xchip.xpor.enable)
let res_por_hit = v(xchip.xpor.hit)
let res_por_latch = v(xchip.xpor.qb)
let res_por_arm = v(xchip.xpor.arm)
let res_por_taps = v(xchip.xpor.taps)
let res_ldo_bias_in = v(xchip.ib_ldo)
let res_ldo_bias = v(xchip.xldo.nb)
let res_ldo_cascode = v(xchip.xldo.vb)
let res_ldo_tail = v(xchip.xldo.tail)
let res_ldo_s1 = v(xchip.xldo.s1)
let res_ldo_s2 = v(xchip.xldo.s2)
let res_ldo_mirror = v(xchip.xldo.d)
let res_ldo_gate = v(xchip.xldo.gate)
let res_ldo_hold = v(xchip.xldo.hold)
wrdata channel.txt pz vrect vdd chopa chopb porn ipz vin gatep clk res_por_above res_por_compare res_por_compare_mirror res_por_valid res_por_low res_por_ready res_por_disarm res_por_packet res_por_enable res_por_hit res_por_latch res_por_arm res_por_taps res_ldo_bias_in res_ldo_bias res_ldo_cascode res_ldo_tail res_ldo_s1 res_ldo_s2 res_ldo_mirror res_ldo_gate res_ldo_hold
.endc
.end
