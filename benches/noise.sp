* Signal path input-referred noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/chopper.spice
.include ../cells/ota.spice
.include ../cells/modulator.spice
.param vdd=1.8 vrect=2.6

* supplies and bias
vdd vdd 0 {vdd}
vrect vrect_supply 0 {vrect}
vout vrect_supply vrect 0
iota ib_ota 0 1u
imod ib_mod 0 1u

* one chop phase: straight path, resets open, modulator enabled
* The OTA input nodes take their operating point from the open reset switches.
vchopa chopa 0 {vdd}
vchopb chopb 0 0
vphi1 phi1 0 0
vphi2 phi2 0 0
ven en 0 {vdd}

* differential electrode input through 10 kOhm a side
vsig sig 0 dc 0 ac 1
esp ep 0 sig 0 0.5
esn en_src 0 sig 0 -0.5
rsp ep vinp 10k
rsn en_src vinn 10k

xchop vinp vinn cinp cinn chopa chopb phi2 0 chopper
xota cinp cinn outp outn vdd ib_ota phi1 phi2 0 ota
xmod outp outn vrect vdd ib_mod en 0 modulator

* Hold the input gates at the precharge level in place of the open switches.
* The resistors are noiseless, because 10 GOhm would add about 58 nV/rtHz at the gate.
rhp xota.vref xota.gp 10g noisy=0
rhn xota.vref xota.gn 10g noisy=0

* modulator current as a voltage, 1 V per A
hout iout 0 vout 1

.control
set num_threads=1
set sqrnoise
op
echo "output common mode: $&v(outp) $&v(outn) V, gate bias $&v(xota.gp) V, current $&i(vout) A"
noise v(iout) vsig lin 101 50.6k 60.6k
setplot noise1

* average the input-referred density as power over the band
let gain = sqrt(mean(onoise_spectrum/inoise_spectrum))
echo "transfer from the electrodes: $&gain A/V"
let lowest = vecmin(inoise_spectrum)
if lowest > 0
  let input_nv = 1e9*sqrt(mean(inoise_spectrum))
  echo "input_nv = $&input_nv"
  echo "input_nv is an estimate from .noise in one chop phase, because ngspice has no periodic noise analysis"
else
  echo "input-referred spectrum has a point that is negative or undefined: $&lowest"
end
rusage time accept totiter
.endc
.end
