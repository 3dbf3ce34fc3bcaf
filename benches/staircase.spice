* Staircase stimulus
.include fixture.spice

* 400-cycle pulse from t0
bpiezo sp sn v = (time > t0 && time < t0 + 400*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : 0

* -10, -5, 0, +5, +10 mV, one level per 32 cycles from cycle 200, 100 ns edges
.param ts2={t0+232*tc} ts3={t0+264*tc} ts4={t0+296*tc} ts5={t0+328*tc} te=100n
velp ep 0 pwl(0 -5m {ts2} -5m {ts2+te} -2.5m {ts3} -2.5m {ts3+te} 0 {ts4} 0 {ts4+te} 2.5m {ts5} 2.5m {ts5+te} 5m)
veln en 0 pwl(0 5m {ts2} 5m {ts2+te} 2.5m {ts3} 2.5m {ts3+te} 0 {ts4} 0 {ts4+te} -2.5m {ts5} -2.5m {ts5+te} -5m)
