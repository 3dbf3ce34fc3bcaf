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
   vinp/vinn --> chopper --> ota (gain 13, chopped at f_r/32) --> modulator
                                        modulator sinks I_m = k (I_B + v_od/R_tri) from VRECT
```

The design of each block, the measurements and the drawn core are described in [doc/design.md](doc/design.md).

## Results

The table is the `spec/table.md` that `signoff run` wrote in the run of `.ci/run` on a clean clone of commit f0ebc11, at the tt, slow and fast corners of the locked limits, with five fixed-seed mismatch samples at tt. The bridge, the modulator and the comparator were simulated from their extracted layouts (capacitance only), with their fingers merged by `make reduce`, and every other block from its schematic. signoff words a row "met on the schematic" wherever any block of its bench is not drawn, and "met" where every block is drawn (the modulator's own benches). The whole run took about 78 minutes on 8 cores (4,657 s: the tests 107 s, the channel's rows 3,544 s and its faults 974 s). Its bench runs add up to about 460 minutes of wall time, each on one core, so it would not fit the 120 minutes of a 2-core machine, and its longest bench run took 20.4 minutes (the wakeup deck at the fast corner). The three drawn blocks' own configurations were not reached in that run, because `make check` stops at the channel's verdict, which was FAIL while the pending list still named rows that now pass; they were run on the same circuit apart from it (see Layout). The channel's transients ran with xtrtol=7 and device bypass, whose error against a tight reference is given under Open items. The noise figure is an estimate from `.noise` in one chop phase, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 5 kHz sine carried end to end, typical corner | at least 17, at most 23 | 19.392 | dB | tt vpk=3.2 | 19.392 | 19.392 | met on the schematic |
| 5 kHz sine carried end to end | at least 17, at most 23 | 17.937 | dB | slow vpk=4.5 | 17.937 | 19.475 | met on the schematic |
| envelope gain, demodulated at the subcarrier | at least 17, at most 23 | 17.903 | dB | slow vpk=4.5 | 17.903 | 19.457 | met on the schematic |
| static nonlinearity, share of full scale from the best-fit line | at most 2.5 | 1.3274 | % | slow vpk=3.2 | 0.10441 | 1.3274 | met on the schematic |
| pulse arrival to subcarrier envelope within 2% of final | at most 160 | 67 | cycles | slow vpk=3.2 | 46 | 67 | met on the schematic |
| chopper phase shift between two consecutive pulses | at most 0.1 | 1.0011 | cycles | tt vpk=3.2 | 9.829e-05 | 1.0011 | missed on the schematic |
| regulated supply after wake-up, lowest, under full-scale modulation | at least 1.71 | 1.7896 | V | fast vpk=4.5 | 1.7896 | 1.7935 | met on the schematic |
| regulated supply after wake-up, highest, under full-scale modulation | at most 1.89 | 1.8131 | V | fast vpk=4.5 | 1.8077 | 1.8131 | met on the schematic |
| input-referred noise over the subcarrier +-5 kHz, schematic, estimate from .noise | at most 120 | 54.333 | nV/rtHz | fast | 49.012 | 54.333 | met on the schematic |
| THD at 20 mVpp and 300 Hz, model with slow-corner parameters | at most -30 |  | dBc |  |  |  | not measured |
| average power drawn from the piezo at 3.2 V peak | at most 300 | 144.09 | uW | tt vpk=3.2 | 144.09 | 144.09 | met on the schematic |
| model against transistors on envelope gain | at most 0.5 |  | dB |  |  |  | not measured |
| nonlinearity_stretch | at most 1.2 | 1.3274 | % | slow vpk=3.2 | 0.10441 | 1.3274 | missed on the schematic (stretch) |
| thd_stretch | at most -40 |  | dBc |  |  |  | not measured (stretch) |
| gain_mismatch | at least 17, at most 23 | 18.898 | dB | tt vpk=3.2 sample 4 | 18.898 | 19.891 | met on the schematic |
| nonlinearity_mismatch | at most 2.5 | 0.42214 | % | tt vpk=3.2 sample 5 | 0.26772 | 0.42214 | met on the schematic |
| supply_min_mismatch | at least 1.71 | 1.7807 | V | tt vpk=3.2 sample 3 | 1.7807 | 1.8022 | met on the schematic |
| LDO loop phase margin, worst of least and greatest load | at least 45 | 80.12 | deg | fast vrect=4.5 | 80.12 | 89.093 | met on the schematic |
| OTA differential loop phase margin with its feedback and load | at least 45 |  | deg |  |  |  | not measured |
| OTA common-mode loop phase margin | at least 45 |  | deg |  |  |  | not measured |
| super source follower local loop phase margin | at least 45 | 52.756 | deg | slow | 52.756 | 70.077 | met |
| envelope gain at the end of a pulse whose amplitude ramps up over 200 cycles | at least 17, at most 23 | 19.146 | dB | slow | 19.146 | 19.418 | met on the schematic |
| regulated supply over the last 100 cycles of the ramped pulse | at least 1.71 | 1.7896 | V | fast | 1.7896 | 1.7936 | met on the schematic |
| self-checking sequencer bench around the model | at most 0 |  | errors |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing DRC and antenna violations after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| highest VDD from pulse arrival on, including the start-up of the regulator | at most 1.95 | 1.8597 | V | fast vpk=3.2 | 1.8227 | 1.8597 | met on the schematic |
| chop edges in a pulse that are not 16 carrier cycles apart, as a double-fired comparator makes | at most 0 | 0 | edges | tt vpk=3.2 | 0 | 0 | met on the schematic |
| carrier cycles from 160 on whose piezo peak lies outside the conduction plateau | at most 0 | 0 | cycles | tt vpk=3.2 | 0 | 0 | met on the schematic |
| share of the demodulated envelope carried by the peak's excess over VRECT | at most 5 | 4.1523 | % | tt vpk=3.2 sample 4 | 3.1204 | 4.1523 | met on the schematic |
| pass current at turn-off, highest of the settled half cycles (negative is reverse) | at most 0 | -252.17 | uA | tt | -414.72 | -252.17 | met on the schematic |
| pass current at turn-off over mismatch (negative is reverse) | at most 0 | -169.95 | uA | tt sample 2 | -283.14 | -169.95 | met on the schematic |
| mean VRECT under the bench's 49 uA mean load, headroom above the regulator's 1.9 V | at least 2.1 | 2.1379 | V | slow | 2.1379 | 3.1255 | met on the schematic |
| pass-gate pulses in one half cycle, most of the settled cycles, over mismatch | at most 1 | 1 | pulses | tt sample 1 | 1 | 1 | met on the schematic |
| lowest triode gate voltage over the input range, clear of ground | at least 0.05 | 0.22115 | V | fast | 0.22115 | 0.43176 | met |
| lowest triode gate voltage over mismatch | at least 0.05 | 0.34308 | V | tt sample 2 | 0.34308 | 0.35425 | met |
| chopper phase shift after the shortest gap that asserts the reset, against a pulse from 0 V | at most 0.1 | 5.0006 | cycles | slow vpk=3.2 | 0.00025067 | 5.0006 | missed on the schematic |
| distance of the por_n release from the nearest clk rising edge | at least 0.25 | 0.17314 | cycles | slow vpk=3.2 | 0.17314 | 0.43424 | missed on the schematic |
| largest node that times the release, at the arrival after the shortest gap | at most 50 | 1539.1 | mV | slow vpk=3.2 | 19.466 | 1539.1 | missed on the schematic |
| largest node that times the release, at the arrival after a 20 us gap | at most 50 | 253.83 | mV | slow vpk=3.2 | 31.514 | 253.83 | missed on the schematic |

## Open items

Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list at the end of every run. The main ones:

| Item | State |
|---|---|
| chopper_phase, short_gap_phase | The fourth restart attempt is in the channel: the third attempt's release on the pzn edge with clears on every LDO and POR node, with 50 fF on every latch and stage node so that it no longer resets during a pulse, and native discharge devices that empty VRECT at the slow corner. The second pulse still releases one carrier cycle early at tt and fast (1.0 cycle after a 20 us gap), because VRECT rises faster from the rectifier's and the floating piezo's leftover state. After a 3 us gap the shift is 1 to 2 cycles, and 5 at the slow corner and 3.2 V peak. Four attempts are recorded in `doc/failures.md`. |
| capture_margin, release residuals | Met at tt, and at most points elsewhere. At the slow corner and 3.2 V peak the clear devices, which are 5 V nfets driven from a discharge gate of about 1 V, leave 1.5 V on the LDO's start-up hold node after a 3 us gap and 254 mV on por_n after 20 us, and the capture margin is 0.17 cycle. At the fast corner and 3.2 V the hold node keeps 64 mV after 3 us. |
| ota_stability, cmfb_stability | No value at the slow corner. With the modulator's reduced netlist the OTA loop bench's operating point, which ngspice reaches only by source stepping, gives a dead AC response there. With Magic's netlist, or with `.option klu` on the reduced one, the same deck gives 107.9 and 68.5 degrees at slow. The option is not yet in the bench. |
| Amplitude phase | Not rerun on the final circuit. With the level-timed POR the phase moved by 1.99 and 0.99 cycles at tt, 7.98 and 6.98 at slow and 0.008 and 0.009 at fast between 3.2 and 4.5 V pulses (`make amplitude-phase`, 8e1c706). |
| Simulation accuracy and cost | On the drawn core of f9726f0 the channel's settings moved the staircase by 0.13 dB and 0.31 points against the reference (0.05 and 0.05 allowed), and hid the turn-on spike of the comparator of that time (52 edge-peak cycles in the reference, none at the 5 ns step). The comparator now in the channel opens on the plateau at a 1 ns step, but the channel's reference was not rerun with it. A pulse costs about 11.5 CPU minutes at the slow corner against 8 (`make pulse-time`, 8e1c706), and the CI takes 78 minutes against 45. |
| Triode device | The triode pair is pfet_01v8_lvt, where the specification names pfet_01v8, because a pfet_01v8 pair left the gate at 0.068 V at the fast corner. |
| Planted faults | mirror_into_vdd is not caught, because the LDO passes the signal current on to VRECT. short_sense_sink is caught by rectifier_vrect (VRECT 1.22 to 1.52 V at the three corners) and wide_sense_sink by rectifier_turnoff (203 to 265 uA of forward current at turn-off), both in the fault runs of the sign-off run on f0ebc11, and the layout fault open_cross_gate by LVS. |
| Model, agreement, sequencer bench, flow, and the model and logic faults | Not built yet |

The crossed corners of `design/crossed.toml` (`make crossed`) were run for every block bench with the drawn bridge, modulator and comparator extracted, on f9726f0, before the comparator's pair went to L 1 and before the POR's discharge devices became native. Every bench met its bar at every crossed corner, and the figures are in `doc/simulation.md`. They were not rerun on the final circuit.

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys, the sky130A process kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`, which the Makefile installs with pip the first time a target needs them. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the channel at the typical corner and plot its piezo envelope:

```
make typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

Extract the drawn blocks and merge their fingers into `build/reduced/`, which every configuration of a drawn block simulates (`make check` and the channel targets run it first):

```
make reduce
```

Draw the core into `build/gds/` (`make layout`), and plot it into `doc/`:

```
make layout-plots
```

These targets run the recorded sweeps, which are not part of the sign-off. Their results are in `doc/simulation.md` and under Open items.

| Target | What it runs |
|---|---|
| `make pulse-time` | The staircase and the wakeup deck at the slow corner, with their CPU time |
| `make reference` | The typical staircase at reltol=1e-4 with ngspice's own step control and no device bypass |
| `make step-check` | The typical staircase with a 1 ns maximum step |
| `make amplitude-phase` | Pulses of 3.2, 4.5 and 3.2 V peak at each corner, and the chopper phase shift between them (`design/amplitude.toml`) |
| `make crossed` | Each block's shortest bench, and the restart bench, at the crossed corners of `design/crossed.toml` |
| `make gmid` | The gm/ID tables that the devices were sized from |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `channel.spice`, the top level |
| `rtl/` | The sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | Envelope and rectifier measurements from transient runs, and the envelope plot |
| `design/` | The gm/ID table generator and the crossed-corner configuration |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests and test inputs (`tests/cases/`), planted faults among them |
| `layout/` | The drawing script of the core and the script that plots it |
| `doc/` | The design review, the design failures met so far, and the simulation settings and their cost |
