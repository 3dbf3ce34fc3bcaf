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

The table is the `spec/table.md` that `signoff run` wrote in the run of `.ci/run` on a clean clone of commit 37b0b2e, with an empty HOME, at the tt, slow and fast corners of the locked limits and with five fixed-seed mismatch samples at tt. The bridge, the modulator and the comparator were simulated from their extracted layouts (capacitance only), with their fingers merged by `make reduce`, and every other block from its schematic. signoff words a row "met on the schematic" wherever any block of its bench is not drawn, and "met" where every block is drawn (the modulator's own benches). The channel's transients ran with xtrtol=7 and device bypass, whose error against a tight reference is given under Open items. The noise figure is an estimate from `.noise` in one chop phase, because ngspice has no periodic noise analysis. The channel's verdict was SIGNOFF OPEN, with every failing item in `signoff/pending`, and the three drawn blocks' own configurations gave SIGNOFF PASS.

The whole run took 41 minutes on 8 cores (2,462 s) and 260 CPU minutes of process time, tests, drawing, extraction and block configurations included, over the budget of 250 CPU minutes; its 67 bench runs took 254 CPU minutes of ngspice analysis, as the runs' own logs give it (`design/cpu_table.py`, table in `doc/simulation.md`). Benches whose circuits did not change since the run on a8482f0 (the rectifier and modulator benches and the rectifier faults) took 15 to 50% more CPU than there, while the restart bench's time points grew by about 2% with the changes to the POR (slow, 4.5 V, runs made during that work), and the same staircase run three at a time on both circuits took 495 and 481 CPU seconds, so the rise is the machine's speed, which moved by about a quarter from hour to hour, not the circuit's; the budget stands in `signoff/pending`. Its longest bench run was the staircase at tt and 4.5 V peak, 679 CPU seconds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 5 kHz sine carried end to end, typical corner | at least 17, at most 23 | 19.564 | dB | tt vpk=3.2 | 19.564 | 19.564 | met on the schematic |
| 5 kHz sine carried end to end | at least 17, at most 23 | 18.03 | dB | slow vpk=4.5 | 18.03 | 19.641 | met on the schematic |
| envelope gain, demodulated at the subcarrier | at least 17, at most 23 | 17.973 | dB | slow vpk=4.5 | 17.973 | 19.546 | met on the schematic |
| static nonlinearity, share of full scale from the best-fit line | at most 2.5 | 1.2556 | % | slow vpk=3.2 | 0.31213 | 1.2556 | met on the schematic |
| pulse arrival to subcarrier envelope within 2% of final | at most 160 | 67 | cycles | slow vpk=3.2 | 46 | 67 | met on the schematic |
| chopper phase shift between two consecutive pulses | at most 0.1 | 0.00069224 | cycles | fast vpk=3.2 | 1.023e-05 | 0.00069224 | met on the schematic |
| regulated supply after wake-up, lowest, under full-scale modulation | at least 1.71 | 1.7901 | V | fast vpk=4.5 | 1.7901 | 1.7932 | met on the schematic |
| regulated supply after wake-up, highest, under full-scale modulation | at most 1.89 | 1.8132 | V | fast vpk=4.5 | 1.8081 | 1.8132 | met on the schematic |
| input-referred noise over the subcarrier +-5 kHz, schematic, estimate from .noise | at most 120 | 54.331 | nV/rtHz | fast | 49.013 | 54.331 | met on the schematic |
| THD at 20 mVpp and 300 Hz, model with slow-corner parameters | at most -30 |  | dBc |  |  |  | not measured |
| average power drawn from the piezo at 3.2 V peak | at most 300 | 144.13 | uW | tt vpk=3.2 | 144.13 | 144.13 | met on the schematic |
| model against transistors on envelope gain | at most 0.5 |  | dB |  |  |  | not measured |
| nonlinearity_stretch | at most 1.2 | 1.2556 | % | slow vpk=3.2 | 0.31213 | 1.2556 | missed on the schematic (stretch) |
| thd_stretch | at most -40 |  | dBc |  |  |  | not measured (stretch) |
| gain_mismatch | at least 17, at most 23 | 19.303 | dB | tt vpk=3.2 sample 3 | 19.303 | 19.781 | met on the schematic |
| nonlinearity_mismatch | at most 2.5 | 0.44339 | % | tt vpk=3.2 sample 2 | 0.20313 | 0.44339 | met on the schematic |
| supply_min_mismatch | at least 1.71 | 1.7748 | V | tt vpk=3.2 sample 2 | 1.7748 | 1.7981 | met on the schematic |
| LDO loop phase margin, worst of least and greatest load | at least 45 | 80.115 | deg | fast vrect=4.5 | 80.115 | 89.089 | met on the schematic |
| OTA differential loop phase margin with its feedback and load | at least 45 | 107.1 | deg | tt | 107.1 | 107.91 | met on the schematic |
| OTA common-mode loop phase margin | at least 45 | 64.752 | deg | fast | 64.752 | 68.508 | met on the schematic |
| super source follower local loop phase margin | at least 45 | 52.756 | deg | slow | 52.756 | 70.077 | met |
| envelope gain at the end of a pulse whose amplitude ramps up over 200 cycles | at least 17, at most 23 | 18.936 | dB | slow | 18.936 | 19.582 | met on the schematic |
| regulated supply over the last 100 cycles of the ramped pulse | at least 1.71 | 1.7901 | V | fast | 1.7901 | 1.7933 | met on the schematic |
| self-checking sequencer bench around the model | at most 0 |  | errors |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing DRC and antenna violations after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| highest VDD from pulse arrival on, including the start-up of the regulator | at most 1.95 | 1.8607 | V | fast vpk=3.2 | 1.8229 | 1.8607 | met on the schematic |
| chop edges in a pulse that are not 16 carrier cycles apart, as a double-fired comparator makes | at most 0 | 0 | edges | tt vpk=3.2 | 0 | 0 | met on the schematic |
| carrier cycles from 160 on whose piezo peak lies outside the conduction plateau | at most 0 | 0 | cycles | tt vpk=3.2 | 0 | 0 | met on the schematic |
| share of the demodulated envelope carried by the peak's excess over VRECT | at most 5 | 3.7998 | % | tt vpk=3.2 sample 3 | 3.1239 | 3.7998 | met on the schematic |
| pass current at turn-off, highest of the settled half cycles (negative is reverse) | at most 0 | -261.79 | uA | tt | -415.85 | -261.79 | met on the schematic |
| pass current at turn-off over mismatch (negative is reverse) | at most 0 | -196.87 | uA | tt sample 5 | -274.13 | -196.87 | met on the schematic |
| mean VRECT under the bench's 49 uA mean load, headroom above the regulator's 1.9 V | at least 2.1 | 2.1205 | V | slow | 2.1205 | 3.1118 | met on the schematic |
| pass-gate pulses in one half cycle, most of the settled cycles, over mismatch | at most 1 | 1 | pulses | tt sample 1 | 1 | 1 | met on the schematic |
| lowest triode gate voltage over the input range, clear of ground | at least 0.05 | 0.22115 | V | fast | 0.22115 | 0.43176 | met |
| lowest triode gate voltage over mismatch | at least 0.05 | 0.34308 | V | tt sample 2 | 0.34308 | 0.35425 | met |
| chopper phase shift after the shortest gap that asserts the reset, against a pulse from 0 V | at most 0.1 | 0.00060595 | cycles | tt vpk=4.5 | 0.00014352 | 0.00060595 | met on the schematic |
| distance of the por_n release from the nearest clk rising edge | at least 0.25 | 0.41021 | cycles | fast vpk=4.5 | 0.41021 | 0.43252 | met on the schematic |
| largest node that times the release, at the arrival after the shortest gap | at most 50 | 36.891 | mV | slow vpk=4.5 | 24.738 | 36.891 | met on the schematic |
| largest node that times the release, at the arrival after a 20 us gap | at most 50 | 42.13 | mV | fast vpk=3.2 | 33.341 | 42.13 | met on the schematic |
| start-up cycles with a pass gate under half of VRECT throughout, first 20 cycles of each pulse | at most 0 | 0 | cycles | tt vpk=3.2 | 0 | 0 | met on the schematic |
| highest discharge gate over the first 20 cycles of each pulse | at most 0.45 | 0.16352 | V | slow vpk=3.2 | 0.053114 | 0.16352 | met on the schematic |

The LDO loop margin is taken at 5 and 50 uA of load on VDD. Before the release the POR alone loads VDD, with about 1 uA (Design of the channel, Blocks), which lies below that range, so the table does not cover the margin at that load.

Three of the four planted faults were caught in that run: short_sense_sink by rectifier_vrect (VRECT 1.19 to 1.29 V), wide_sense_sink by rectifier_turnoff (188 to 270 uA of forward current at turn-off) and comparator_stall, which leaves out the comparator's hold-off, by startup_gate (2 to 6 cycles with a pass gate low throughout). mirror_into_vdd stays a listed miss. The layout fault open_cross_gate is caught by LVS in the bridge's configuration.

| Drawn block | Area | DRC, LVS | Wiring | Row on the extracted layout | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| bridge | 1,038 um2 | clean, 4 devices and 6 ports | 177.5 fF | forward drop at 0.5 mA, at most 100 mV | 54.7 | 74.8 | 38.6 |
| modulator | 25,385 um2 | clean, 112 devices and 7 ports | 1,813 fF | k/R_tri, 95 to 125 uA/V | 110.9 | 104.4 | 121.4 |
| comparator | 6,918 um2 | clean, 42 devices and 6 ports | 440.2 fF | turn-off current on a held VRECT, at most 0 uA | -304.3 | -206.7 | -454.4 |

The shortest gap between pulses is 2.36 us after the last pzp peak, the time by which por_n has fallen under 50 mV at the slow corner and 3.2 V peak (wakeup bench, first pulse, on the circuit of commit b17e0a3; the discharge and the path that clears por_n have not changed since). At 4.5 V peak it falls sooner, and in the run above every node that times the release, por_n among them, is under 50 mV at the restart bench's second arrival, 2.42 us after the last peak of the first pulse, at every corner.

## Open items

Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list at the end of every run. The main ones:

| Item | State |
|---|---|
| Restart | Every pulse starts from the same state to within 43 mV on every node that times the release, and both pulses of the restart and wakeup benches release on the same carrier cycle at the six locked points and at five of the six crossed corners. At slow and 3.2 V peak the valid level rises about 0.01 cycle from a sampling edge, and the POR's hold is still emptying at the arrival after the shortest gap, so that point rests most on the two pulses' equal start. |
| Amplitude phase | Between a 3.2 and a 4.5 V pulse the chopper phase moves by about one cycle at tt and slow and two at fast (`make amplitude-phase`), because a larger pulse turns VDD valid in a different number of cycles, and the release is counted from that; a later 3.2 V pulse releases on the first one's cycle. This follows from counting the release from the POR, as the architecture's analysis explains. |
| Crossed corners | Every block bench met its bar at the six crossed corners of `design/crossed.toml`, and the restart bench met every row at five of them. With slow NMOS and fast PMOS the release latch sets for a quarter cycle during start-up and por_n rises to about 1 V for 35 ns before the real release, in both pulses; the measurement stops there (`doc/simulation.md`, `signoff/pending`). On a pulse whose amplitude rises slowly, the comparators' hold-off can let go before they have their bias, so the pass gates stay low and VRECT stalls until the amplitude frees it. With fast NMOS and slow PMOS, at room temperature and below, the stall does not end and the channel does not release (`signoff/pending`). No requirement is missed, because the locked corners are typical, slow and fast and the specification names no rise time, but `make crossed` runs no slowly rising pulse and takes fast NMOS with slow PMOS only at 70 C. |
| Simulation accuracy and cost | The channel's settings (xtrtol=7, device bypass, 5 ns step) moved the staircase by 0.13 dB and 0.31 points against the reference on an earlier drawn core (0.05 and 0.05 allowed), and the reference still runs at the 5 ns step. `make pulse-time` gave 532 CPU seconds for a staircase pulse at the slow corner against 8 minutes, and the whole run above took 260 CPU minutes against 250; the machine's speed moved by about a quarter between runs of the same deck (`doc/simulation.md`). |
| Stretch nonlinearity | 1.215 % at slow and 3.2 V peak against the stretch goal of 1.2 % (the run above); the nonlinearity row's 2.5 % is met at every corner. |
| Triode device | The triode pair is pfet_01v8_lvt, where the specification names pfet_01v8, because a pfet_01v8 pair left the gate at 0.068 V at the fast corner. |
| Planted faults | mirror_into_vdd is not caught, because the LDO passes the signal current on to VRECT. |
| Model, agreement, sequencer bench, flow, and the model and logic faults | Not built yet |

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
| `design/` | The gm/ID table generator, the crossed-corner and amplitude-phase configurations, and the CPU table of a sign-off run |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests and test inputs (`tests/cases/`), planted faults among them |
| `layout/` | The drawing script of the core and the script that plots it |
| `doc/` | The design of each block, the design review, the design failures met so far, and the simulation settings and their cost |
