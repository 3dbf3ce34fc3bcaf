* Ramp bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* amplitude rising from 0 to vpk over 200 cycles
bpiezo sp sn v = (time > t0 && time < t0 + 400*tc) ? {vpk}*min(1, (time - t0)/(200*tc))*sin(2*pi*fc*(time - t0)) : 0

* 0 V, then +10 mV on cycles 272 to 336, then -10 mV to 400
.param tp={t0+272*tc} tm={t0+336*tc} te=100n
velp ep 0 pwl(0 0 {tp} 0 {tp+te} 5m {tm} 5m {tm+te} -5m)
veln en 0 pwl(0 0 {tp} 0 {tp+te} -5m {tm} -5m {tm+te} 5m)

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
