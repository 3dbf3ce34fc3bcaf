* Restart bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* a 64-cycle pulse from 0 V, the shortest gap, and a 48-cycle pulse
.param gap=3u n1=64 n2=48 t1={t0 + n1*tc + gap}
bpiezo sp sn v = (time > t0 && time < t0 + n1*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : (time > t1 && time < t1 + n2*tc) ? {vpk}*sin(2*pi*fc*(time - t1)) : 0

* +10 mV throughout
velp ep 0 5m
veln en 0 -5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(xchip.vrect) v(xchip.vdd) v(xchip.chopa) v(xchip.chopb) v(xchip.por_n) i(vsense) v(ep) v(en) v(xchip.gatep) v(xchip.clk) v(xchip.xldo.nb) v(xchip.xldo.vb) v(xchip.xldo.gate) v(xchip.xldo.hold) v(xchip.xldo.tail) v(xchip.ib_ldo) v(xchip.xpor.qb) v(xchip.por_n) v(xchip.xpor.ok) v(xchip.xpor.okq) v(xchip.xpor.co) v(xchip.xpor.cd) v(xchip.xpor.above) v(xchip.xpor.validb) v(xchip.xpor.lowb) v(xchip.xldo.d) v(xchip.xpor.rel) v(xchip.xpor.ab) v(xchip.xpor.a) v(xchip.xpor.bb) v(xchip.xpor.nzb)
tran 5n 67.0u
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
let res_ldo_bias = v(xchip.xldo.nb)
let res_ldo_cascode = v(xchip.xldo.vb)
let res_ldo_gate = v(xchip.xldo.gate)
let res_ldo_hold = v(xchip.xldo.hold)
let res_ldo_tail = v(xchip.xldo.tail)
let res_ldo_bias_in = v(xchip.ib_ldo)
let res_por_latch = v(xchip.xpor.qb)
let res_por_output = v(xchip.por_n)
let res_por_enable = v(xchip.xpor.ok)
let res_por_enable_pullup = v(xchip.xpor.okq)
let res_por_compare = v(xchip.xpor.co)
let res_por_compare_mirror = v(xchip.xpor.cd)
let res_por_above = v(xchip.xpor.above)
let res_por_valid = v(xchip.xpor.validb)
let res_por_low = v(xchip.xpor.lowb)
let res_ldo_mirror = v(xchip.xldo.d)
let res_por_release = v(xchip.xpor.rel)
let res_por_sample = v(xchip.xpor.ab)
let res_por_sampled = v(xchip.xpor.a)
let res_por_pass = v(xchip.xpor.bb)
let res_por_packet = v(xchip.xpor.nzb)
wrdata channel.txt pz vrect vdd chopa chopb porn ipz vin gatep clk res_ldo_bias res_ldo_cascode res_ldo_gate res_ldo_hold res_ldo_tail res_ldo_bias_in res_por_latch res_por_output res_por_enable res_por_enable_pullup res_por_compare res_por_compare_mirror res_por_above res_por_valid res_por_low res_ldo_mirror res_por_release res_por_sample res_por_sampled res_por_pass res_por_packet
.endc
.end
