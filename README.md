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

## Design

The rectifier is a cross-coupled pair of nfet_g5v0d10v5 devices to ground and two pfet_g5v0d10v5 pass devices to VRECT, each driven by a common-gate comparator of its terminal against VRECT. The comparator's pair is 16 um2 a side at L 1 um with long strong-inversion sinks, for about 4 mV of offset one sigma (the 2.6 mV of the earlier L 2 pair scaled by area). The short pair lets the sense current grow fast enough that the pass device opens on the conduction plateau. While an arm node is high, a steered sink adds to the reference current, so the turn-on threshold lies below VRECT and the sense device already carries about 6 uA as the terminal reaches VRECT. The decision and driver delay are then spent while the terminal is still rising, and the pass device closes within a few millivolts of VRECT. The per-cycle peak of the piezo voltage lies on the rectifier's conduction plateau (VRECT plus the pass and ground drops), not on a comparator spike. Once the pass device is on, the arm node ramps down at 1.5 uA, and after about 30 ns the hold inverter steers the sink to the sense side, which puts the threshold about 6 mV forward of the balance. A clamp holds the decision node near 2 V while the pass device is on, so the decision delay on the slowly falling current hardly depends on VRECT, and that delay opens the pass device on the reverse side of zero current. The terminal then steps down rather than up. The arm node is charged again only while the terminal is low, which allows one turn-on per carrier cycle. The comparator holds no latch, so no feedback loop inside it can flip within one time step of the solver. The pzp comparator's gate drive also feeds `clockshift`, which makes the 1.8 V carrier clock.

The 130 pF store (72 MIM units) holds VRECT, and a two-stage LDO with a pfet_g5v0d10v5 pass device makes VDD = 1.5 VREF from it. A delayed PMOS holds the pass gate at VRECT for about 1 us after a fast VRECT edge, so VDD cannot overshoot at pulse arrival. The POR compares VRECT with VDD through two res_high_po dividers, so that its release level does not move with threshold voltages. It draws 0.5 uA from VRECT at 2.0 V and 1.8 uA at 4.5 V, most of it in the dividers and the carrier detector, and 0.8 uA from VDD, against about 1 uA in the plan. Its ratio comparator trips at VRECT = 1.222 VDD, 2.2 V by design, and at 2.255 V at all three corners in block runs. The 55 mV above the divider's ratio has not been traced to a device. The latch then sets only after a slowly rising enable, so that the comparator has settled first. The enable is charged only while pzn is high, the latch output is taken while pzp is high, and it is passed on as por_n while pzn is high. por_n therefore rises on the pzn edge, about 0.55 cycle into a carrier period and 0.38 to 0.41 cycle from the nearest clk edge, two to three cycles after VRECT passes the trip level. Both values are kept: a lower-current POR that released at 2.18 V (0.76 to 1.30 uA) was built with a carrier-timed release, and it was kept out of the channel because it still moved the release by one cycle between pulses and doubled the channel's transistor count (see `doc/failures.md`). A carrier detector that runs from its own hold capacitor discharges VRECT and VDD below 0.1 V within about 1.2 us of the carrier stopping at the typical corner. The same gate clears the LDO's bias, cascode, tail, mirror, gate and start-up hold nodes and the POR's logic nodes through small NMOS devices. Every node of the latch and of the two stages carries a 50 fF MIM capacitor, which holds its state while VRECT dips below the trip level under full-scale modulation. At the slow corner and 0 C the hold supply reaches only about 1.5 V and the discharge gate about 0.9 V, so the two discharge devices are native nfet_05v0_nvt devices, which empty VRECT within about 3 us there. The clear devices are still 5 V nfets, which leave the LDO's start-up hold node charged after a 3 us gap at that corner (see `doc/failures.md`).

The sequencer (`rtl/sequencer.sv`) runs inside ngspice through d_cosim with Icarus. After the POR release and a two-flop synchronizer, it precharges the OTA inputs (phi1, 4 cycles), resets the feedback capacitors while the chopper grounds the electrode side of Cin (phi2, 12 cycles), and then chops at f_r/32 with half a carrier cycle between chopa and chopb. Its five-bit counter restarts from START = 6 on every release, which puts each chop edge 14 carrier cycles after a staircase step at the typical corner.

The OTA is a current-reuse pair of pfet_01v8_lvt and nfet_01v8 devices with capacitive feedback (Cin/Cf = 13, 3.22 pF against 0.249 pF) and a CMFB loop. The first ratio of about 11 (the plan names 10) left the envelope gain at 16.3 dB at the slow corner and 4.5 V peak once the drawn comparator's reverse turn-off had lowered the rectifier's output resistance (staircase, extracted core), so the ratio was raised to centre the gain in its window. The modulator forces the OTA output across a triode pair through pfet_01v8_lvt super source followers, in series with res_high_po resistors that take about half of the voltage. A replica of fourteen triode units in series and a res_high_po reference each sink about 0.35 uA from the follower sources, so 125 to 151 mV lie across each, and an amplifier with about 1 mV of offset (three sigma, input pair of 360 um2 per side) sets the triode gates so that k/R_tri tracks the reference: 105 to 118 uA/V over the corners and within 1% over the five mismatch samples (modulator bench). A 3.4 pF Miller capacitor with an 800 kOhm zero resistor puts that loop's crossover at 77 to 128 kHz with 53 to 70 degrees of margin (ssf_loop, extracted modulator), and the triode gate settles within 1% in 3.6 to 6.4 us after the enable (block transient, schematic). The triode pair and replica are pfet_01v8_lvt, like the followers, so that the gate stays at 0.25 to 0.46 V at every corner. The follower branch current is mirrored ten times and sunk from VRECT through an nfet_g5v0d10v5 cascode, so that I_m = k (I_B + v_od/R_tri) reaches VRECT alone and the VDD load does not depend on the signal.

Devices were sized from gm/ID tables that `design/gmid.py` makes from ngspice sweeps of the kit's devices. Each device carries its reason in a comment beside it.

### Measurement

`measure/envelope.py` reads the `wrdata` file of a bench. It takes the peak of the differential piezo voltage in every carrier cycle, finds the chop phases from the chip's own chop nodes, and averages the peaks over the last half of each phase. Each phase value minus the mean of its two neighbours, times the chop sign and halved, is the demodulated subcarrier amplitude. The electrode input passes through the same operator, so a linear channel fits exactly. The gain is the slope of the best-fit line of output against input, and the nonlinearity is the largest distance from that line as a share of the fitted output span over 20 mV.

A sampled peak is refined with a parabola only where the parabola through the top three samples also predicts the two samples beyond them, so a peak that ends in a step keeps its highest sample and is never extrapolated. The staircase bench also counts the cycles whose peak lies outside the pzp pass device's conduction window (`edge_peak_cycles`), and demodulates the peak's excess over VRECT alongside VRECT itself, so that `overdrive_share_pct` is the share of the envelope that is not carried by VRECT. The wakeup and restart benches print the release cycle of each pulse, the distance of the release from the nearest clk rising edge (`capture_margin_cycles`), and the largest voltage on the nodes that time the release at each later arrival (`residual_max_mv`).

`measure/rectifier.py` reads the rectifier bench, which runs the bridge, both comparators and the store alone under a load that steps between two levels every 16 cycles. It prints the gate pulses per half cycle, the cycles whose peak lies on an edge, the overdrive's share of the VRECT modulation, the pass current at turn-off and the forward drop at 0.5 mA.

The OTA and super source follower benches break their loops with a Tian probe, at small res_high_po resistors placed as break points. The LDO's loop has no break point that a bench can reach at the cell's ports. The `ldo_loop` bench therefore takes the loop gain from the closed-loop response to a small signal at vref, T = H/(1 - H) with H = v(fb)/v(vref). A scratch copy of the LDO with a series probe at the amplifier input gave margins about 3 degrees higher.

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

## Layout

`layout/draw.py` draws the bridge, the modulator and the comparator from rectangles on the kit's layers with gdstk, one function per block, and `make layout` writes them to `build/gds/`. CI draws them from source before the sign-off. Each drawn block has a configuration of its own (`signoff/bridge.toml`, `signoff/modulator.toml`, `signoff/comparator.toml`) with one row on its extracted netlist, and `signoff/backscatter.toml` simulates all three from their extraction, with capacitance only.

| Block | Area | DRC, KLayout and Magic | LVS | Wiring | Row on the extracted layout | tt | slow | fast | `signoff run` |
|---|---|---|---|---|---|---|---|---|---|
| bridge | 1,038 um2 | clean | 4 devices, 6 ports | 177.5 fF | forward drop at 0.5 mA, at most 100 mV | 54.7 | 74.8 | 38.6 | 15 s |
| modulator | 25,385 um2 | clean | 112 devices, 7 ports | 1,813 fF | k/R_tri, 95 to 125 uA/V | 110.9 | 104.4 | 121.4 | 42 s |
| comparator | 4,935 um2 | clean | 26 devices, 5 ports | 319 fF | turn-off current with one pass device on a held VRECT, at most 0 uA | -266.5 | -215.7 | -339.2 | 10 s |

The figures come from `signoff run` of each configuration on the extracted layout, with capacitance only, run on the circuit of commit f0ebc11 (the commit of the final sign-off run), with the reduced netlists of `make reduce`, while that sign-off run shared the machine. The schematic gives 54.2, 74.0 and 38.5 mV for the bridge and 109.8, 105.2 and 118.3 uA/V for the modulator at the same corners (`signoff sim --schematic`, before the replica loop's new compensation, which leaves k/R_tri unchanged). The forward drop is the pass device's drop from pzp to VRECT with its gate at ground plus the ground device's drop, both at 0.5 mA. Its limit of 100 mV is 5% of the 4 kOhm source at that current. The k/R_tri limit is the 110 uA/V of the gain budget, widened by the reference resistor's corners of about 13%. The comparator's turn-off is taken where its gate has risen through a tenth of VRECT, with the terminal driven 0.8 V above a held VRECT through 2 kOhm (`benches/comparator.sp`).

Magic extracts every finger of a multi-finger device as a device of its own and keeps the shorted dummies, so the three blocks hold 162 transistors in their extraction against 83 in their schematics. `make reduce` extracts them with `signoff extract` and writes `build/reduced/CELL.spice` with `layout/reduce.py`. Fingers with the same model, gate, bulk, w, l and drain and source pair become one instance with `m` and `mult` (the kit's mismatch divides by the square root of `mult`), and their ad, as, pd and ps are averaged after each finger is turned to one drain and source orientation, so the junction totals are kept. A device whose four terminals lie on one net is dropped. Every capacitor and every other element is kept as extracted. Each [[cell]] of a drawn block points `extracted` at this netlist, so signoff checks it against the schematic and simulates it in place of Magic's.

| Block | Transistors extracted | Reduced | Merged groups | Dummies dropped |
|---|---|---|---|---|
| bridge | 40 | 4 | 4 | 0 |
| modulator | 85 | 50 | 13 | 4 |
| comparator | 37 | 25 | 4 | 4 |

The modulator's reduced netlist holds four transistors fewer than its schematic, because xmnra and xmnrb, and xmosa to xmosd, are parallel there too. In the channel, which holds two comparators, 231 transistors are evaluated at every time point rather than 326. The rectifier bench at tt runs at 240 ms of CPU a carrier cycle on the reduced netlists against 680 ms on Magic's, with the same number of time points (see `doc/simulation.md`).

![Bridge layout](doc/bridge_layout.png)

Each bridge device is ten fingers of W 10 um at L 0.5 um in its own guard ring, p+ around the ground pair and n+ inside the nwell around the pass pair. Sources and drains are first-metal strips, which carry at most 0.14 mA each of the 0.7 mA peak, joined by second-metal buses over each half of the device. A third-metal plate in each column carries pzp or pzn from the pass device to the ground device below it, and VRECT and ground leave on third-metal straps 7.2 and 8.8 um wide across the whole block.

![Modulator layout](doc/modulator_layout.png)

The modulator's devices stand in rows that face three routing channels. Every device brings its gate, source and drain to the channel on first metal, and every net has its own second-metal track in a channel. Pins of the lower row rise to their track on first metal and pins of the upper row come down on third metal, so the two never cross. Ports, capacitor plates and nets that reach more than one channel meet on third-metal spines at the left edge. The MIM capacitors stand in a column on the right, with fourth-metal leads to the spines.

| Group | Drawing |
|---|---|
| Output mirror | One row of thirteen equal islands of W 2 L 8: a dummy, five fingers of xmo, xmd2, five fingers of xmo and a dummy; xmd1 follows |
| Triode pair and replica | Dummy, A, B, the replica's seven units in one stack, B, A and a dummy in one nwell on mid, each of xmta and xmtb as two halves of W 1.5; the reference resistor stands beside them |
| Follower pair | Four nwells in the order sp, sn, sp, sn, each with one half of xmf1 or xmf2 (W 3), because each device's well is its own source |
| Cascode | xmcas as two fingers of W 5 in an HVI region of its own, with its own tap |
| Resistors | res_high_po segments in series, as the schematic lists them |

![Comparator layout](doc/comparator_layout.png)

The comparator is drawn in the modulator's style, with one channel between an nmos row and a pmos row, all of it under one thick-oxide marker. The common-gate pair stands as A B B A between dummies, each unit two fingers of W 4 um about a shared drain, in one nwell with the bias and logic pmos. The nmos row holds the long sinks with the steered sink and the reference each split in halves about the devices of the decision node, so that their ratio holds against gradients and the decision node's track stays short. The arm node's MIM stands beside the rows with its own plate lead. The decision node still carries about 23 fF of wiring against the 3 fF of the first estimate, which lengthens the turn-off delay (see `doc/failures.md`).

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

The project needs the sign-off command `signoff`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys, the sky130A process kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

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
| `make amplitude-phase` | Pulses of 3.2, 4.5 and 3.2 V peak at each corner, and the chopper phase shift between them |
| `make crossed` | Each block's shortest bench at the crossed corners of `design/crossed.toml` |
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
