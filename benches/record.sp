* Record bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* 400-cycle pulse from t0
bpiezo sp sn v = (time > t0 && time < t0 + 400*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : 0

* 5 kHz, 20 mVpp differential sine from t0
velp ep 0 sin(0 5m 5k {t0})
veln en 0 sin(0 -5m 5k {t0})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(xchip.vrect) v(xchip.vdd) v(xchip.chopa) v(xchip.chopb) v(xchip.por_n) i(vsense) v(ep) v(en) v(xchip.gatep) v(xchip.clk)
tran 5n 227u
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
wrdata channel.txt pz vrect vdd chopa chopb porn ipz vin gatep clk
rusage time accept totiter
.endc
.end
