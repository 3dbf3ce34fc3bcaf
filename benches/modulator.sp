* Modulator transfer from the OTA output to the VRECT current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/modulator.spice
.param vdd=1.8 vrect=2.6

* supplies and bias
vdd vdd 0 {vdd}
vrect vrect 0 {vrect}
iib ib 0 1u
ven en 0 {vdd}

* OTA outputs at 0.9 V common mode, v_od split evenly
vod od 0 0
vcm cm 0 0.9
einp inp cm od 0 0.5
einn inn cm od 0 -0.5

xmod inp inn vrect vdd ib en 0 modulator

* start the replica loop on the side with the triode pair conducting
.nodeset v(xmod.tg)=0.3

.control
set num_threads=1
save v(od) i(vrect) i(vdd) v(xmod.tg) v(xmod.mid) v(xmod.rt) v(xmod.rw)

* sweep v_od over full scale
dc vod -0.1 0.1 0.005
let x = v(od)
let im = -i(vrect)
let tg = v(xmod.tg)

* fit a line to the VRECT current
let xm = mean(x)
let ym = mean(im)
let slope = mean((x - xm) * (im - ym)) / mean((x - xm) * (x - xm))
let fit = ym + slope * (x - xm)
let span = slope * (vecmax(x) - vecmin(x))
let nl = 100 * vecmax(abs(im - fit)) / span

* fit the odd part alone, since chop demodulation cancels even order
let npt = length(x)
let flip = x
let k = 0
while k < npt
  let flip[k] = im[npt - 1 - k]
  let k = k + 1
end
let odd = (im - flip) / 2
let oslope = mean((x - xm) * odd) / mean((x - xm) * (x - xm))
let onl = 100 * vecmax(abs(odd - oslope * (x - xm))) / span

* operating point at v_od = 0
meas dc ibias find im at=0
meas dc gate find tg at=0
meas dc vmid find v(xmod.mid) at=0
meas dc vrt find v(xmod.rt) at=0
meas dc vrw find v(xmod.rw) at=0
meas dc idd find i(vdd) at=0
let kr = 1e6 * slope
let ib_ua = 1e6 * ibias
let rep_mv = 1000 * abs(vmid - vrt)
let ref_mv = 1000 * abs(vmid - vrw)
let gmin = vecmin(tg)
let idd_ua = -1e6 * idd
echo "k_over_r_uav = $&kr"
echo "bias_current_ua = $&ib_ua"
echo "nonlinearity_pct = $&nl"
echo "odd_nonlinearity_pct = $&onl"
echo "triode_gate_v = $&gate"
echo "gate_min_v = $&gmin"
echo "replica_mv = $&rep_mv"
echo "reference_mv = $&ref_mv"
echo "mid_v = $&vmid"
echo "vdd_current_ua = $&idd_ua"
rusage time accept totiter
.endc
.end
