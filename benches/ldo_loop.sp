* LDO loop gain and phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldo.spice
.param vrect=2.6

* supply, reference and bias
vsupply vrect 0 {vrect}
vrefsrc refsrc 0 dc 1.2 ac 1
rref refsrc vref 1k
ibias ib 0 1u

* load sink, set per run
iload vdd 0 5u

xdut vrect vdd vref ib 0 0 ldo

* The feedback node is the only single-wire point of the loop, and it lies
* inside the cell. The AC test signal therefore enters at the other input of
* the error amplifier: with T the loop gain broken at the feedback input,
* v(fb)/v(vref) = T/(1+T), so T = H/(1-H).

.control
set num_threads=1
save vref xdut.fb
set margins = ( )
foreach load 5u 50u
  alter iload dc=$load
  ac dec 40 10 1g
  let h = v(xdut.fb)/v(vref)
  let loop = h/(1-h)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fu = 0
  let phu = -180
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  if fu > 0
    let pm = 180 + phu
  else
    let pm = -999
  end
  echo "load $load: unity gain at $&fu Hz, margin $&pm deg"
  set margins = ( $margins $&pm )
end

* report the worse load
let worst = 999
foreach margin $margins
  if $margin < worst
    let worst = $margin
  end
end
echo "phase_margin_deg = $&worst"
rusage time accept totiter
.endc
.end
