# touchless-backscatter

touchless-backscatter is the record-and-uplink channel of an ultrasonically powered neural-recording mote on SKY130. It takes a differential electrode signal of up to ±10 mV and sends it back as linear amplitude modulation of the piezo's own voltage. The active rectifier that powers the mote also serves as a synchronous upconverter: the modulator draws a baseband message current from the rectified node, and because the pass devices conduct only near each carrier peak, the per-cycle peak of the piezo voltage follows that current. The technique is the one of *A 0.8 mm³ Ultrasonic Implantable Wireless Neural Recording System with Linear AM Backscattering* (ISSCC 2019, paper 17.5).

```
 piezo 1.78 MHz, 3.2 to 4.5 V peak, 4 kOhm
   pzp/pzn --> bridge (x-coupled NMOS, 2 pass PMOS) --> VRECT (store 130 pF) --> ldo --> VDD 1.8 V
                 ^ gatep/gaten                          |
            comparator x2 --> clockshift --> clk        +--> por --> por_n
                                              |
                          clk, por_n --> sequencer (SystemVerilog, d_cosim) --> drivers
                                                        chopa/chopb, phi1/phi2, mod_en
   vinp/vinn --> chopper --> ota (gain 10, chopped at f_r/32) --> modulator
                                        modulator sinks I_m = k (I_B + v_od/R_tri) from VRECT
```

## Design

The rectifier is a cross-coupled pair of nfet_g5v0d10v5 devices to ground and two pfet_g5v0d10v5 pass devices to VRECT, each driven by a common-gate comparator of its terminal against VRECT. A comparator opens its pass device when the terminal rises about 0.25 V above VRECT and closes it with a small positive offset, near 17 uA of forward current, so that the driver delay ends the conduction close to zero current. A blanking node allows one turn-on per carrier cycle. Without it, the jump of the terminal when the current stops can fire the comparator again and give the clock a second edge. The pzp comparator's gate drive also feeds `clockshift`, which makes the 1.8 V carrier clock.

The 130 pF store (72 MIM units) holds VRECT, and a two-stage LDO with a pfet_g5v0d10v5 pass device makes VDD = 1.5 VREF from it. A delayed PMOS holds the pass gate at VRECT for about 1 us after a fast VRECT edge, so VDD cannot overshoot at pulse arrival. The POR compares VRECT with VDD through two res_high_po dividers, so that its release level does not move with threshold voltages. A carrier detector that runs from its own hold capacitor discharges VRECT and VDD below 0.1 V within about 1.2 us of the carrier stopping. Some internal nodes of the LDO and POR still keep charge through the gap, so the second pulse does not yet start from exactly the same state (see chopper_phase under Open items).

The sequencer (`rtl/sequencer.sv`) runs inside ngspice through d_cosim with Icarus. After the POR release and a two-flop synchronizer, it precharges the OTA inputs (phi1, 4 cycles), resets the feedback capacitors while the chopper grounds the electrode side of Cin (phi2, 12 cycles), and then chops at f_r/32 with half a carrier cycle between chopa and chopb. Its five-bit counter restarts from START = 6 on every release, which puts each chop edge 14 carrier cycles after a staircase step at the typical corner.

The OTA is a current-reuse pair of pfet_01v8_lvt and nfet_01v8 devices with capacitive feedback (Cin/Cf = 10) and a CMFB loop. The modulator forces the OTA output across a triode pfet_01v8 pair, in series with res_high_po resistors that take about two thirds of the voltage, through pfet_01v8_lvt super source followers. A replica loop sets the triode gates, so that k/R_tri tracks a res_high_po reference. The current of one follower branch is mirrored ten times and sunk from VRECT through an nfet_g5v0d10v5 cascode, so that I_m = k (I_B + v_od/R_tri) reaches VRECT alone and the VDD load does not depend on the signal.

Devices were sized from gm/ID tables that `design/gmid.py` makes from ngspice sweeps of the kit's devices. Each device carries its reason in a comment beside it.

### Measurement

`measure/envelope.py` reads the `wrdata` file of a bench. It takes the peak of the differential piezo voltage in every carrier cycle, finds the chop phases from the chip's own chop nodes, and averages the peaks over the last half of each phase. Each phase value minus the mean of its two neighbours, times the chop sign and halved, is the demodulated subcarrier amplitude. The electrode input passes through the same operator, so a linear channel fits exactly. The gain is the slope of the best-fit line of output against input, and the nonlinearity is the largest distance from that line as a share of the fitted output span over 20 mV.

The OTA and super source follower benches break their loops with a Tian probe, at small res_high_po resistors placed as break points. The LDO's loop has no break point that a bench can reach at the cell's ports. The `ldo_loop` bench therefore takes the loop gain from the closed-loop response to a small signal at vref, T = H/(1 - H) with H = v(fb)/v(vref). A scratch copy of the LDO with a series probe at the amplifier input gave margins about 3 degrees higher.

## Results

Every figure below comes from the schematic, with estimated wire loads and junction areas, because no block is drawn yet. The table is the `spec/table.md` that `signoff run` wrote in a run of `.ci/run` on a clean clone of commit 271db71, at the tt, slow and fast corners of the locked limits, with five fixed-seed mismatch samples at tt. The run took 62 minutes on 8 cores. The noise figure is an estimate from `.noise` in one chop phase, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 5 kHz sine carried end to end, typical corner | at least 17, at most 23 | 19.362 | dB | tt vpk=3.2 | 19.362 | 19.362 | met on the schematic |
| 5 kHz sine carried end to end | at least 17, at most 23 | 18.428 | dB | slow vpk=3.2 | 18.428 | 20.887 | met on the schematic |
| envelope gain, demodulated at the subcarrier | at least 17, at most 23 | 18.427 | dB | slow vpk=3.2 | 18.427 | 20.873 | met on the schematic |
| static nonlinearity, share of full scale from the best-fit line | at most 2.5 | 1.3127 | % | slow vpk=4.5 | 0.11734 | 1.3127 | met on the schematic |
| pulse arrival to subcarrier envelope within 2% of final | at most 160 | 49 | cycles | slow vpk=3.2 | 45 | 49 | met on the schematic |
| chopper phase shift between two consecutive pulses | at most 0.1 | 1.0097 | cycles | fast vpk=3.2 | 0.99169 | 1.0097 | missed on the schematic |
| regulated supply after wake-up, lowest, under full-scale modulation | at least 1.71 | 1.7937 | V | fast vpk=4.5 | 1.7937 | 1.7957 | met on the schematic |
| regulated supply after wake-up, highest, under full-scale modulation | at most 1.89 | 1.8081 | V | fast vpk=4.5 | 1.8053 | 1.8081 | met on the schematic |
| input-referred noise over the subcarrier +-5 kHz, schematic, estimate from .noise | at most 120 | 59.093 | nV/rtHz | fast | 57.205 | 59.093 | met on the schematic |
| THD at 20 mVpp and 300 Hz, model with slow-corner parameters | at most -30 |  | dBc |  |  |  | not measured |
| average power drawn from the piezo at 3.2 V peak | at most 300 | 143.58 | uW | tt vpk=3.2 | 143.58 | 143.58 | met on the schematic |
| model against transistors on envelope gain | at most 0.5 |  | dB |  |  |  | not measured |
| nonlinearity_stretch | at most 1.2 | 1.3127 | % | slow vpk=4.5 | 0.11734 | 1.3127 | missed on the schematic (stretch) |
| thd_stretch | at most -40 |  | dBc |  |  |  | not measured (stretch) |
| gain_mismatch | at least 17, at most 23 | 26.067 | dB | tt vpk=3.2 sample 5 | 19.486 | 26.067 | missed on the schematic |
| nonlinearity_mismatch | at most 2.5 | 3.794 | % | tt vpk=3.2 sample 2 | 0.23792 | 3.794 | missed on the schematic |
| supply_min_mismatch | at least 1.71 | 1.7812 | V | tt vpk=3.2 sample 5 | 1.7812 | 1.8073 | met on the schematic |
| LDO loop phase margin, worst of least and greatest load | at least 45 | 80.209 | deg | fast vrect=4.5 | 80.209 | 89.156 | met on the schematic |
| OTA differential loop phase margin with its feedback and load | at least 45 | 107.79 | deg | fast | 107.79 | 109.11 | met on the schematic |
| OTA common-mode loop phase margin | at least 45 | 65.632 | deg | fast | 65.632 | 69.475 | met on the schematic |
| super source follower local loop phase margin | at least 45 | 83.121 | deg | slow | 83.121 | 85.407 | met on the schematic |
| envelope gain at the end of a pulse whose amplitude ramps up over 200 cycles | at least 17, at most 23 | 18.432 | dB | slow | 18.432 | 20.532 | met on the schematic |
| regulated supply over the last 100 cycles of the ramped pulse | at least 1.71 | 1.7937 | V | fast | 1.7937 | 1.7957 | met on the schematic |
| self-checking sequencer bench around the model | at most 0 |  | errors |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing DRC and antenna violations after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| highest VDD from pulse arrival on, including the start-up of the regulator | at most 1.95 | 1.8403 | V | fast vpk=3.2 | 1.8189 | 1.8403 | met on the schematic |
| chop edges in a pulse that are not 16 carrier cycles apart, as a double-fired comparator makes | at most 0 | 0 | edges | tt vpk=3.2 | 0 | 0 | met on the schematic |

![Per-cycle piezo peak in the staircase bench](doc/staircase_tt.png)

The plot shows the per-cycle peak of the piezo voltage in the staircase bench at tt and 3.2 V peak, from the same run, drawn by `measure/plot_envelope.py`. The chop phases are shaded, and the read windows are marked in red. The staircase steps from -10 to +10 mV at cycles 232, 264, 296 and 328, so the subcarrier amplitude shrinks, vanishes and returns with the opposite sign.

## Open items

Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list at the end of every run. The main ones:

| Item | State |
|---|---|
| chopper_phase | 0.99 to 1.01 cycles at all three corners, against 0.1. Internal nodes of the LDO and POR keep charge through the gap, so the release moves by 0.3 to 0.8 cycle between pulses and crosses a clock edge. |
| Planted fault mirror_into_vdd | Not caught. With the mirror output drawn from VDD, the LDO passes the signal current on to VRECT, and the record gain stays at 19.72 dB. |
| gain_mismatch, nonlinearity_mismatch | Two of five samples exceed 23 dB (25.1 and 26.1 dB), and one reaches 3.8 % nonlinearity. The matching of the modulator mirror and triode pair is not sized yet. |
| Pulse time | One staircase pulse takes 13.4 CPU minutes at the slow corner, against the plan's 4 minutes (eight runs sharing 8 cores in the run above). The switching events of the rectifier force sub-nanosecond steps under the Gear integration that the comparator needs. The whole sign-off would exceed 120 minutes on 2 cores. |
| Model, agreement, sequencer bench, flow, layouts, and the model, layout and logic faults | Not built yet |

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys, the sky130A process kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the channel at the typical corner and plot its piezo envelope:

```
make typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make pulse-time` times one staircase pulse at the slow corner, and `make gmid` writes the gm/ID tables that the devices were sized from.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `channel.spice`, the top level |
| `rtl/` | The sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | Envelope extraction from transient runs, and its plot |
| `design/` | The gm/ID table generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | The design review, the design failures met so far |
