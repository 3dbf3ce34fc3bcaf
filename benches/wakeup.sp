* Wake-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice

* two pulses 20 us apart; the second stops at cycle 240
.param gap=20u t1={t0 + 400*tc + gap}
bpiezo sp sn v = (time > t0 && time < t0 + 400*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : (time > t1 && time < t1 + 240*tc) ? {vpk}*sin(2*pi*fc*(time - t1)) : 0

* +10 mV throughout
velp ep 0 5m
veln en 0 -5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pzp) v(pzn) v(xchip.vrect) v(xchip.vdd) v(xchip.chopa) v(xchip.chopb) v(xchip.por_n) i(vsense) v(ep) v(en)
tran 5n 382u
let pz = v(pzp) - v(pzn)
let vrect = v(xchip.vrect)
let vdd = v(xchip.vdd)
let chopa = v(xchip.chopa)
let chopb = v(xchip.chopb)
let porn = v(xchip.por_n)
let ipz = i(vsense)
let vin = v(ep) - v(en)
wrdata channel.txt pz vrect vdd chopa chopb porn ipz vin
.endc
.end
