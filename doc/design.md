# Design of the channel

This document describes the circuit of each block, the measurements that the benches make, and the drawn core. The figures it gives name the run that made them; the README's results table holds the sign-off figures.

## Blocks

The rectifier is a cross-coupled pair of nfet_g5v0d10v5 devices to ground and two pfet_g5v0d10v5 pass devices to VRECT, each driven by a common-gate comparator of its terminal against VRECT. The comparator's pair is 16 um2 a side at L 1 um with long strong-inversion sinks, for about 4 mV of offset one sigma (the 2.6 mV of the earlier L 2 pair scaled by area). The short pair lets the sense current grow fast enough that the pass device opens on the conduction plateau. While an arm node is high, a steered sink adds to the reference current, so the turn-on threshold lies below VRECT and the sense device already carries about 6 uA as the terminal reaches VRECT. The decision and driver delay are then spent while the terminal is still rising, and the pass device closes within a few millivolts of VRECT. The per-cycle peak of the piezo voltage lies on the rectifier's conduction plateau (VRECT plus the pass and ground drops), not on a comparator spike. Once the pass device is on, the arm node ramps down at 1.5 uA, and after about 30 ns the hold inverter steers the sink to the sense side, which puts the threshold about 6 mV forward of the balance. A clamp holds the decision node near 2 V while the pass device is on, so the decision delay on the slowly falling current hardly depends on VRECT, and that delay opens the pass device on the reverse side of zero current. The terminal then steps down rather than up. The arm node is charged again only while the terminal is low, which allows one turn-on per carrier cycle. The comparator holds no latch, so no feedback loop inside it can flip within one time step of the solver. On an abrupt arrival a pass device conducts only on its comparator's decision. While the comparator lacks bias, a detector that compares a 0.2 uA copy of the current at ib with a 0.5 uA copy of the bias diode's current holds the decision node low through a minimum NMOS, so the driver keeps the pass gate at VRECT and the body diode rectifies. The detector lets go once the diode carries about 40% of its current (VRECT near 1.45 V at tt) and sits at 70 to 80 mV at any biased VRECT from 1.8 to 4.6 V. Without it the unbiased decision node had no pull-down, the pass gates stayed low through whole cycles at start-up, VRECT stalled near 1.06 V, and the length of that stall depended on the charge that the bias node kept through a gap. On a pulse whose amplitude rises slowly, the detector can let go before the comparator has its bias. While VRECT is low, a slow PMOS bias diode cannot carry the current that the bias block's NMOS mirror sinks, so ib falls to ground and turns every PMOS mirror of the comparator fully on. With both of its copies fully on, the detector's NMOS side wins at fast NMOS and releases the decision node, which then follows pz up every cycle, so the driver holds the pass gate low and VRECT stalls until the rising amplitude frees it. With fast NMOS and slow PMOS, at room temperature and below, the stall does not end and the channel does not release (`signoff/pending`). At the three locked corners the channel releases, and the ramp bench's pulse, which rises over 200 cycles, meets its rows (sign-off run on a clean clone of 37b0b2e, schematic with the drawn blocks extracted). The comparator's clear input grounds its thirteen internal nodes during the rail discharge. The pzp comparator's gate drive also feeds `clockshift`, which makes the 1.8 V carrier clock.

The 130 pF store (72 MIM units) holds VRECT, and a two-stage LDO with a pfet_g5v0d10v5 pass device makes VDD = 1.5 VREF from it. A delayed PMOS holds the pass gate at VRECT for about 1 us after a fast VRECT edge, so VDD cannot overshoot at pulse arrival. The POR compares VRECT with VDD through two res_high_po dividers, so that its release level does not move with threshold voltages. The earlier POR drew 0.5 uA from VRECT at 2.0 V and 1.8 uA at 4.5 V, most of it in the dividers and the carrier detector, and 0.8 uA from VDD, against about 1 uA in the plan (block runs). The present POR draws 0.63 uA from VRECT and 1.01 uA from VDD at tt and 3.2 V peak, and 0.95 uA from each at 4.5 V peak (a copy of the restart bench's run with sense sources in the POR's supply pins, mean over cycles 41 to 62 of the first pulse, schematic POR). Its two dividers take about 0.33 uA each by their resistance (6.6 and 5.4 MOhm), and the ratio comparator's tail, the detectors and the logic the rest; the plan's 1 uA for the POR is not met, and the row stands in `signoff/pending`. Its ratio comparator trips at VRECT = 1.222 VDD, 2.2 V by design, and at 2.255 V at all three corners in block runs. The 55 mV above the divider's ratio has not been traced to a device. The latch then sets only after an enable that counts three carrier cycles, so that the comparator has settled first. The VDD-valid and VDD-low detectors are combined in the VDD domain and sampled at the end of each pzp half cycle by a latch whose weak feedback regenerates a level caught mid-rail; a seven-stage dynamic shift register, each stage a pass gate and an inverter, held invalid while the sample is invalid, carries the sample through three cycles, and the enable is its output and the present sample. Its odd stages pass while pzn is high and its even stages while pzp is high; the two terminals are never high together, so no two stages pass at once. With every stage clocked by pzn and its inverse, a rising sample raced through two stages within the inverter delay at some edges, and the enable of two pulses whose analog nodes had been forced to the same state rose a cycle apart (see `doc/failures.md`). No analog level decides the cycle: the enable that it replaces charged a capacitor in packets, and its plateau stood within 6 mV of the latch threshold at tt (see `doc/failures.md`). The restart bench prints the valid margin, how far the valid level's rise lay from the nearer sampling edge as a share of the carrier period. The enable rises at a pzn edge, the latch output is taken while pzp is high, and it is passed on as por_n while pzn is high. por_n therefore rises on the pzn edge, about 0.55 cycle into a carrier period and 0.38 to 0.41 cycle from the nearest clk edge, two to three cycles after VRECT passes the trip level. Both values are kept: a lower-current POR that released at 2.18 V (0.76 to 1.30 uA) was built with a carrier-timed release, and it was kept out of the channel because it still moved the release by one cycle between pulses and doubled the channel's transistor count (see `doc/failures.md`). The rail discharge empties VRECT and VDD after every pulse and clears every node that times the next release. A hold capacitor, charged from VRECT through a native diode (1.74 V at the slow corner and 3.2 V peak), supplies its logic. A carrier node and a window node are peak-detected from pzp and pzn through natives, with decays of about 0.2 and 2.6 us, and a native differential pair, whose tail current follows the window, compares the carrier with a third of the window. The discharge gate opens once the carrier has fallen under that level and drives two nfet_g5v0d10v5 devices (W 20) on VRECT and VDD from the hold. Two 5 V NMOS take their gate from one piezo terminal and their source from the other, so they sense pzp - pzn, which the clamped store cannot remove, and shut the gate and the clear line within half a cycle of the next arrival. A node that rises about 0.3 us after VRECT has fallen under a threshold ends the discharge and empties the hold and the window, and a path that does not decay with the hold keeps the gate at 0 V through any gap. That node and the hold's clear line keep about 1.1 V through a gap, and four more NMOS that sense pzp - pzn pull both to the low terminal within half a cycle of the next arrival; without them the hold and the window stayed at ground through the first cycles of a second pulse, which a pulse from 0 V charges from the start, and the second pulse's valid level rose 0.6 cycle earlier at the slow corner and 4.5 V peak. The clear line follows the gate and falls through 1 MOhm and an 8 x 8 um MIM in about 0.25 us. It drives small NMOS clears on the LDO's bias, cascode, tail, mirror, stage, gate and start-up hold nodes, on the POR's logic nodes, latches and shift register and on thirteen nodes of each comparator, and two NMOS that hold pzp and pzn at ground, so that the floating piezo's common mode, kicked below ground by the falling rails, does not carry the pass gates and the comparators' nodes below ground once the line has fallen. por_n is cleared last, once the clear line has fallen, so its assertion marks the end of the whole discharge. At the slow corner and 3.2 V peak it asserts 2.36 us after the last pzp peak, and that is the shortest gap between pulses (wakeup bench, first pulse, schematic POR and LDO with the drawn blocks extracted). Every node of the latch and of the two stages carries a 50 fF MIM capacitor, which holds its state while VRECT dips below the trip level under full-scale modulation; the nodes that are high in reset take theirs to VDD, so that they rise with VDD at start-up. With slow NMOS and fast PMOS (a crossed corner) the latch still sets for about a quarter cycle while VDD passes 1.15 V and por_n rises to about 1 V for 35 ns before the real release, because the enable floats up while the thick-oxide sampling latch has too little supply to hold its reset (see `doc/failures.md` and `signoff/pending`).

The sequencer (`rtl/sequencer.sv`) runs inside ngspice through d_cosim with Icarus. After the POR release and a two-flop synchronizer, it precharges the OTA inputs (phi1, 4 cycles), resets the feedback capacitors while the chopper grounds the electrode side of Cin (phi2, 12 cycles), and then chops at f_r/32 with half a carrier cycle between chopa and chopb. Its five-bit counter restarts from START = 6 on every release, which puts each chop edge 14 carrier cycles after a staircase step at the typical corner.

The OTA is a current-reuse pair of pfet_01v8_lvt and nfet_01v8 devices with capacitive feedback (Cin/Cf = 13, 3.22 pF against 0.249 pF) and a CMFB loop. The first ratio of about 11 (the plan names 10) left the envelope gain at 16.3 dB at the slow corner and 4.5 V peak once the drawn comparator's reverse turn-off had lowered the rectifier's output resistance (staircase, extracted core), so the ratio was raised to centre the gain in its window. The modulator forces the OTA output across a triode pair through pfet_01v8_lvt super source followers, in series with res_high_po resistors that take about half of the voltage. A replica of fourteen triode units in series and a res_high_po reference each sink about 0.35 uA from the follower sources, so 125 to 151 mV lie across each, and an amplifier with about 1 mV of offset (three sigma, input pair of 360 um2 per side) sets the triode gates so that k/R_tri tracks the reference: 105 to 118 uA/V over the corners and within 1% over the five mismatch samples (modulator bench). A 3.4 pF Miller capacitor with an 800 kOhm zero resistor puts that loop's crossover at 77 to 128 kHz with 53 to 70 degrees of margin (ssf_loop, extracted modulator), and the triode gate settles within 1% in 3.6 to 6.4 us after the enable (block transient, schematic). The triode pair and replica are pfet_01v8_lvt, like the followers, so that the gate stays at 0.25 to 0.46 V at every corner. The follower branch current is mirrored ten times and sunk from VRECT through an nfet_g5v0d10v5 cascode, so that I_m = k (I_B + v_od/R_tri) reaches VRECT alone and the VDD load does not depend on the signal.

Devices were sized from gm/ID tables that `design/gmid.py` makes from ngspice sweeps of the kit's devices. Each device carries its reason in a comment beside it.

## Measurement

`measure/envelope.py` reads the `wrdata` file of a bench. It takes the peak of the differential piezo voltage in every carrier cycle, finds the chop phases from the chip's own chop nodes, and averages the peaks over the last half of each phase. Each phase value minus the mean of its two neighbours, times the chop sign and halved, is the demodulated subcarrier amplitude. The electrode input passes through the same operator, so a linear channel fits exactly. The gain is the slope of the best-fit line of output against input, and the nonlinearity is the largest distance from that line as a share of the fitted output span over 20 mV.

A sampled peak is refined with a parabola only where the parabola through the top three samples also predicts the two samples beyond them, so a peak that ends in a step keeps its highest sample and is never extrapolated. The staircase bench also counts the cycles whose peak lies outside the pzp pass device's conduction window (`edge_peak_cycles`), and demodulates the peak's excess over VRECT alongside VRECT itself, so that `overdrive_share_pct` is the share of the envelope that is not carried by VRECT. The wakeup and restart benches print the release cycle of each pulse, the distance of the release from the nearest clk rising edge (`capture_margin_cycles`), and the largest voltage on the nodes that time the release at each later arrival (`residual_max_mv`).

`measure/rectifier.py` reads the rectifier bench, which runs the bridge, both comparators and the store alone under a load that steps between two levels every 16 cycles. It prints the gate pulses per half cycle, the cycles whose peak lies on an edge, the overdrive's share of the VRECT modulation, the pass current at turn-off and the forward drop at 0.5 mA.

The OTA and super source follower benches break their loops with a Tian probe, at small res_high_po resistors placed as break points. The LDO's loop has no break point that a bench can reach at the cell's ports. The `ldo_loop` bench therefore takes the loop gain from the closed-loop response to a small signal at vref, T = H/(1 - H) with H = v(fb)/v(vref). It does so at 5 and 50 uA of load on VDD. Before the release the POR alone loads VDD, with about 1 uA, which lies below that range, so the margin at that load is not covered. A scratch copy of the LDO with a series probe at the amplifier input gave margins about 3 degrees higher.


## Layout

`layout/draw.py` draws the bridge, the modulator and the comparator from rectangles on the kit's layers with gdstk, one function per block, and `make layout` writes them to `build/gds/`. CI draws them from source before the sign-off. Each drawn block has a configuration of its own (`signoff/bridge.toml`, `signoff/modulator.toml`, `signoff/comparator.toml`) with one row on its extracted netlist, and `signoff/backscatter.toml` simulates all three from their extraction, with capacitance only.

| Block | Area | DRC, KLayout and Magic | LVS | Wiring | Row on the extracted layout | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| bridge | 1,038 um2 | clean | 4 devices, 6 ports | 177.5 fF | forward drop at 0.5 mA, at most 100 mV | 54.7 | 74.8 | 38.6 |
| modulator | 25,385 um2 | clean | 112 devices, 7 ports | 1,813 fF | k/R_tri, 95 to 125 uA/V | 110.9 | 104.4 | 121.4 |
| comparator | 6,918 um2 | clean | 42 devices, 6 ports | 440.2 fF | turn-off current with one pass device on a held VRECT, at most 0 uA | -304.3 | -206.7 | -454.4 |

The figures come from `signoff run` of each configuration on the extracted layout, with capacitance only, in the runs of `.ci/run` on clean clones of commits a8482f0 and 37b0b2e, which gave the same figures, with the reduced netlists of `make reduce`. The schematic gives 54.2, 74.0 and 38.5 mV for the bridge and 109.8, 105.2 and 118.3 uA/V for the modulator at the same corners (`signoff sim --schematic`, before the replica loop's new compensation, which leaves k/R_tri unchanged). The forward drop is the pass device's drop from pzp to VRECT with its gate at ground plus the ground device's drop, both at 0.5 mA. Its limit of 100 mV is 5% of the 4 kOhm source at that current. The k/R_tri limit is the 110 uA/V of the gain budget, widened by the reference resistor's corners of about 13%. The comparator's turn-off is taken where its gate has risen through a tenth of VRECT, with the terminal driven 0.8 V above a held VRECT through 2 kOhm (`benches/comparator.sp`).

Magic extracts every finger of a multi-finger device as a device of its own and keeps the shorted dummies, so the three blocks hold 178 transistors in their extraction against 99 in their schematics. `make reduce` extracts them with `signoff extract` and writes `build/reduced/CELL.spice` with `layout/reduce.py`. Fingers with the same model, gate, bulk, w, l and drain and source pair become one instance with `m` and `mult` (the kit's mismatch divides by the square root of `mult`), and their ad, as, pd and ps are averaged after each finger is turned to one drain and source orientation, so the junction totals are kept. A device whose four terminals lie on one net is dropped. Every capacitor and every other element is kept as extracted. Each [[cell]] of a drawn block points `extracted` at this netlist, so signoff checks it against the schematic and simulates it in place of Magic's.

| Block | Transistors extracted | Reduced | Merged groups | Dummies dropped |
|---|---|---|---|---|
| bridge | 40 | 4 | 4 | 0 |
| modulator | 85 | 50 | 13 | 4 |
| comparator | 53 | 41 | 4 | 4 |

The modulator's reduced netlist holds four transistors fewer than its schematic, because xmnra and xmnrb, and xmosa to xmosd, are parallel there too. In the channel, which holds two comparators, the drawn blocks put 136 transistors into every time point with the reduced netlists against 231 with Magic's. The rectifier bench at tt runs at 240 ms of CPU a carrier cycle on the reduced netlists against 680 ms on Magic's, with the same number of time points (see `doc/simulation.md`).

![Bridge layout](bridge_layout.png)

Each bridge device is ten fingers of W 10 um at L 0.5 um in its own guard ring, p+ around the ground pair and n+ inside the nwell around the pass pair. Sources and drains are first-metal strips, which carry at most 0.14 mA each of the 0.7 mA peak, joined by second-metal buses over each half of the device. A third-metal plate in each column carries pzp or pzn from the pass device to the ground device below it, and VRECT and ground leave on third-metal straps 7.2 and 8.8 um wide across the whole block.

![Modulator layout](modulator_layout.png)

The modulator's devices stand in rows that face three routing channels. Every device brings its gate, source and drain to the channel on first metal, and every net has its own second-metal track in a channel. Pins of the lower row rise to their track on first metal and pins of the upper row come down on third metal, so the two never cross. Ports, capacitor plates and nets that reach more than one channel meet on third-metal spines at the left edge. The MIM capacitors stand in a column on the right, with fourth-metal leads to the spines.

| Group | Drawing |
|---|---|
| Output mirror | One row of thirteen equal islands of W 2 L 8: a dummy, five fingers of xmo, xmd2, five fingers of xmo and a dummy; xmd1 follows |
| Triode pair and replica | Dummy, A, B, the replica's seven units in one stack, B, A and a dummy in one nwell on mid, each of xmta and xmtb as two halves of W 1.5; the reference resistor stands beside them |
| Follower pair | Four nwells in the order sp, sn, sp, sn, each with one half of xmf1 or xmf2 (W 3), because each device's well is its own source |
| Cascode | xmcas as two fingers of W 5 in an HVI region of its own, with its own tap |
| Resistors | res_high_po segments in series, as the schematic lists them |

![Comparator layout](comparator_layout.png)

The comparator is drawn in the modulator's style, with one channel between an nmos row and a pmos row, all of it under one thick-oxide marker. The common-gate pair stands as A B B A between dummies, each unit two fingers of W 4 um about a shared drain, in one nwell with the bias and logic pmos. The nmos row holds the long sinks with the steered sink and the reference each split in halves about the devices of the decision node, so that their ratio holds against gradients and the decision node's track stays short. The arm node's MIM stands beside the rows with its own plate lead. The hold-off and the thirteen clear devices stand in the nmos rows next to the nodes they serve. The channel places the clear track lowest, so that its thirteen risers cross no other track, with the ground track above it as a shield; the steered-sink, decision and first-inverter nodes take the next tracks and the hold-off node the highest, away from pz. Each device that drives a cleared node is drawn with that node on its first strip and ground on its last, so that the clear device's gate riser beside it faces ground. The clear net then couples at most 0.41 fF into any of the small nodes, against 2.65 fF into the hold-off node in the drawing before, and the comparator carries 440.2 fF of wiring against 487.6 fF (extraction of `make reduce`). The decision node still carries about 25.9 fF of wiring against the 3 fF of the first estimate, which lengthens the turn-off delay (see `doc/failures.md`).
