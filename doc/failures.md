# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that went in.

## Rectifier comparator turned off too early

With the sense sink 1.25 times the reference, the pass device opened while about 70 uA still flowed. The piezo voltage then jumped 280 mV above VRECT, close to the 310 mV hysteresis that keeps the comparator from firing twice. The cause was an offset larger than the driver delay needed. A ratio of 1.0 went the other way and let reverse current flow for a few nanoseconds. A ratio of 1.125 turns the pass device off near 17 uA, the jump is about 70 mV, and VRECT is highest (typical corner, 3.2 V peak, 61 uA resistive load, scratch transient).

## Current mirrors off by up to 36%

A single wide device gave 5.1 uA where 8 uA was meant. The kit's model bins change with width, so a wide device and a narrow reference do not scale. Mirrors are now built from equal-width fingers (`nf`).

## Modulator odd-order nonlinearity of 2.4 to 2.8%

The triode pair runs in moderate inversion with at most about 0.3 V of overdrive, and the middle node rises with the magnitude of v_od, which drags the replica. A res_high_po resistor in series on each side now carries about two thirds of v_od, and the modulator's own nonlinearity fell to 0.08% of full scale at the typical corner.

## OTA common-mode loop with 29 degrees of margin

The pole at the CMFB diode, loaded by the large tail gate, sat at the crossover. A 1 pF load on each output and shorter tail and diode devices (L 2 to 1) gave 66 to 70 degrees.

## OTA inputs at 1.8 V at the fast corner

The floating divider node of the reset source was pulled up by PMOS leakage and dragged the amplifier inputs through the open switch. The divider midpoint is now the weak VDD/2 reference node, so both sides of the open switches sit at the same voltage.

## Loop break points on MIM capacitors

The kit's MIM model here has no series resistance, so a Tian probe cannot open a capacitor branch. Small res_high_po resistors in series serve as the break points of the OTA and modulator loops.

## Sequencer bench fixes

Icarus 13 returned unknown for `$isunknown` on a concatenation of known vectors, so each vector is tested on its own. A reset signal initialised in its declaration raced the always blocks and left the second instance unknown at power-up, so the bench now drives a real falling edge at 1 ns.

## Comparator fired twice in a carrier cycle under mismatch

Two of five mismatch samples of the staircase at the typical corner showed a subcarrier period of 24 carrier cycles instead of 32, with 28 chop edge errors. Where the comparator offset made it turn off early, the jump of pz when the current stopped (up to 550 mV) exceeded the 310 mV hysteresis, the comparator fired again, and the clock gained an edge. A scratch rectifier with the sense sink widened from 2.25 to 2.5 um showed 27 clock edges in 10 us instead of 17.8. The fix allows one turn-on per carrier cycle. A blanking node is charged while the pass device conducts and is cleared only while pz is below about 1 V, and the turn-on request is held off while it is high and the pass device is off. With it, the scratch rectifier gave one clock edge per carrier cycle with the sense sink at 2.25 and 2.75 um, under Gear integration at reltol 1e-3 and 1e-4.

## Lockout latches flipped in simulation

The first fix used two cross-coupled NOR latches (fired, locked). At reltol 1e-3, and with the hysteresis keyed to the pass gate, the solver settled both latches in their set state within one time step at turn-on, so the pass device stayed off for whole cycles (10 to 13 clock edges in 10 us instead of 18). A blanking window that ran down on a bias current was tried next. It was robust in simulation, but with a large offset the comparator turned off in the middle of the conduction window, and the source stayed above VRECT for longer than the window, so it fired again. The final blanking node is dynamic, with no feedback, and holds its charge for under half a cycle. The hysteresis switch now follows the first inverter, so the decision snaps before the pass device moves pz.

## Clock glitch at turn-on

With a fast charging device on the blanking node, the blanked signal rose before the pass gate had fallen, the turn-on request dipped for a few nanoseconds, and the clock showed two edges 5.6 ns apart. The charging device is now long (L 4 um), so the blanked signal rises only after the pass gate is low. Trapezoidal integration still shows a few such glitches in the scratch rectifier, and Gear integration none, so every bench of the channel runs with Gear integration.

## LDO overshoot to 2.06 V on a 0.7 us VRECT ramp

The error amplifier pulls the pass gate low at start, and its 0.5 uA cannot lift it as fast as VRECT rises. A 1 pF capacitor from the gate to VRECT fixed the overshoot but cut the phase margin to 17 to 20 degrees at 5 uA. An RC-delayed PMOS now holds the pass gate at VRECT for about 1 us after a fast VRECT edge.

## POR released at VRECT 1.7 V on a slow ramp

VDD lags VRECT in dropout, so the ratio test passed early and the latch caught a stale comparator output. A slowly rising enable and a separate VDD detector now hold the release until the comparator has settled.

## POR did not assert until VDD fell to about 0.35 V

The pull-up of the valid detector from VRECT fades as VRECT falls. A VDD-powered low detector now sets the assert level.

## Rail discharge never fired at the typical corner

After the carrier stops, pzp idles near the NMOS threshold (about 0.8 V), so a release transistor gated by pzp stayed on. It was removed, and the discharge now ends on a window that decays about twice as slowly as the carrier detector.

## por_n woke up set at the second pulse

por_n and its enable kept about 0.5 V on their junctions after VDD was discharged. NMOS clears driven by the discharge gate now empty both nodes.

## Planted fault not caught by the function row

The fault that draws the modulator's mirror output from VDD instead of from VRECT through the cascode leaves the record gain at 19.72 dB (typical corner, 3.2 V peak, plain ngspice run of the record bench on a patched copy). The LDO supplies the signal current from VRECT within its bandwidth, so the modulation reaches the rectifier all the same. The fault is kept as a listed miss.

## Replica loop stuck with the triode gates at VDD

Two of five mismatch samples of the staircase at the typical corner had a gain near -24 dB: the envelope carried no modulation although the chopper ran. In sample 3 the triode gate sat at 1.77 V, the triode pair was off, and the middle node had floated up to VDD, so the replica and reference branches both saturated and the amplifier saw no error. The loop has this second stable state, and the start from whatever the gates held when the bias came on could fall into it. The triode gates are now pulled to ground while the modulator is disabled (the 12 reset cycles of every pulse), so the loop always starts with the triode pair on and settles upward. Sample 3 then settled with the gate at 0.37 V and the middle node at 1.43 V (scratch rerun of its own deck over 40 us).

## Chopper phase moved by one cycle between two pulses

In the wakeup bench at the typical corner, the second pulse released at cycle 8.95 and the first at cycle 9.22, and a clock edge falls between them, so the chopper phase moved by one carrier cycle (1.0 against the limit of 0.1). VRECT and VDD were below 15 mV at the second arrival. Internal nodes that nothing discharges kept their charge through the 20 us gap: the LDO's bias nodes at 0.3 to 0.45 V and four nodes of the POR logic near 0.3 V (scratch rerun with a 100-cycle first pulse). VDD then rose faster on the second pulse (0.33 V against 0.23 V at cycle 2). The rail discharge must also clear these nodes, or the release must be timed from pulse arrival. This is not mended yet, and the row stands in the pending list.

## Per-cycle peak set by the comparator's turn-on spike

With the first comparator the per-cycle peak of pz was not the conduction voltage of the rectifier but a spike just before the comparator fired, about 0.3 V above VRECT. In two of five mismatch samples of the typical staircase the comparator fired near the carrier crest and the gain reached 25.05 and 26.07 dB. The comparator now arms its turn-on some 96 mV below VRECT, so that its delay is spent before pz reaches VRECT, and the peak lies on the conduction plateau. In the rectifier bench no settled cycle has its peak on an edge at tt, slow or fast, and the overdrive carries 2.1 to 3.9% of the VRECT modulation (schematic, rectifier bench, plain runs at each corner).

## Comparator latch flipped within one time step

A cross-coupled NOR latch on the arm node flipped within one 2 ns step while VRECT rose through 1.6 to 1.9 V. A node of a few femtofarads moves less charge than the solver's charge tolerance (chgtol, 1e-14 C), so the truncation error control never saw the flip. The arm node now has no feedback and 25 fF, and the latch's on node has 25 fF.

## Comparator current doubled while on

With a 6 uA reference, the reference gate node fell to 0.2 V at VRECT 1.5 V, the sinks entered triode, and the pass device turned off at 240 uA of forward current. The reference is now a fixed 3 uA with a wide pair in weak inversion.

## Larger comparator devices turned on late

A common-gate pair of W 8 with long sinks cut the offset from 9.5 to 4 to 5 mV one sigma, but slowed the decision node, so turn-on moved to 52 to 68 mV above VRECT (three cycles with the peak on an edge) and turn-off to 360 to 390 uA of reverse current. A 20 fF load on the decision node made turn-on late too. Both were reverted. The offset of about 9.5 mV one sigma is 95 uA at the pass device's 100 Ohm, so one of five mismatch samples still turns off on forward current (listed in the pending list).

## Triode gate near ground with a larger replica voltage

With the pfet_01v8 triode pair of the first circuit and 100 mV across the replica, the triode gate fell to 0.026 V at the fast corner. mid follows the threshold of the lvt followers, but the triode pair follows that of pfet_01v8, so mid minus the triode threshold moved from 0.26 to 0.42 V over corners. The triode pair and replica are now pfet_01v8_lvt, which track the followers, and the gate sits at 0.25 to 0.46 V (modulator bench, three corners). A pfet_01v8 pair four times wider was tried again on the final modulator: the gate fell to 0.068 V at the fast corner and k/R_tri rose to 137 uA/V, so the lvt pair was kept.

## Replica loop unstable after the replica voltage was raised

The loop gain scales with the replica voltage over the triode overdrive, and it rose about forty times, against the first circuit's 0.2 pF Miller capacitor. The phase margin was -137 degrees. Small replica units, a 10 pF Miller capacitor with a 200 kOhm zero resistor and a 1 uA second stage give 68 to 73 degrees (ssf_loop, three corners).

## Replica start-up kick

With an 800 kOhm zero resistor the Miller capacitor was decoupled during large steps. The triode gate jumped to 1.1 V within 1 us of the enable, the triode pair turned off, and the loop took 60 us to recover. The zero resistor is now 200 kOhm, and the first stage's output is held at its diode level while the modulator is disabled.

## Systematic offset of the replica amplifier

A small second-stage device left 1 to 1.7 mV of systematic offset. The second stage is now eight times the loads' W/L at eight times their current, so the first stage's output sits at its diode level.

## Duplicate device name

Two devices were named xmo2, and ngspice accepted both because their models differ. One is renamed.

## Carrier-timed release still moves by one cycle

A POR that samples VRECT while pzp is high, arms a flip-flop on pzp and counts two charge packets while pzp is low put the release at mid-cycle, 0.44 to 0.50 cycle from the capturing clock edge at every corner and amplitude, and cleared its nodes to a few millivolts with about fifty clear devices. The release still moved by one whole cycle between two pulses at tt and 3.2 V peak, because the sampled VRECT sat within 1 to 2 mV of the trip level for several cycles and the comparator's output lingered at the flip-flop's threshold. Its release also spread from cycle 9.6 at the fast corner to 16.7 at the slow corner, which no single START can place 12 to 16 cycles after every staircase step, and it more than doubled the channel's transistor count. It is kept out of the channel for now (restart bench, tt, slow and fast, both amplitudes).

## Slow continuous POR comparator

A ratio comparator biased at 0.17 uA decided about 1.5 cycles after VRECT crossed its level, at any phase, so the arming raced the packet transfer. Sampling VRECT and arming a flip-flop on pzp fixed it.

## LDO clear node powered from its start-up hold

At ss and 0 C the discharge took about 1 us, the hold followed VRECT down, and the clear node peaked at only 0.75 V, leaving the LDO's bias nodes at 0.37 and 0.50 V. A separate reserve node with a 5 us time constant now powers the clear.

## POR divider taps lagged the rails

With 1.2 MOhm units the poly's own capacitance made the taps lag by about 0.5 us, the VDD-valid decision came late, and at tt and 4.5 V two pulses released one cycle apart. Shorter units fixed it.

## Runt gate pulses at 4.5 V peak in the channel

In the typical staircase at 4.5 V peak, four of the 240 cycles from cycle 160 had a pzp gate pulse of only about 1.5 ns, so the pass device did not conduct and the per-cycle peak rose to 4.26 V against about 3.51 V. One of them fell in a read window, and the nonlinearity reached 10.1% (sign-off run on a clean clone of 868f095, schematic). A scratch rerun of that deck to cycle 178 with the comparator's nodes saved showed the latch firing before the decision node had risen: within one 2.7 ns step the arm node fell from 3.51 to 0.16 V while the gate of its discharge device stood at 0.69 V, which that device cannot do. The comparator's turn-on was then disarmed when the decision came. The same rerun without device bypass still showed runts (cycles 116, 145 and 176 against 87, 113, 144, 150 and 175 with it), so the loose truncation tolerance (xtrtol=7) is the likely cause, and the runts are most likely a numerical artifact. This was not confirmed by a tight-tolerance run at 4.5 V. The rectifier bench at tt and 4.5 V peak, which has no XSPICE device and so runs at trtol 7 too, showed none in 300 cycles. It stands in the pending list.

## Device bypass corrupted the block benches

With `bypass=1` among the options of every deck, the modulator bench's DC sweep gave k/R_tri of 695 uA/V at tt instead of 109.8, the noise bench 75,546 nV/rtHz, and the OTA loop bench no crossover. Bypass reuses a transistor's last evaluation while its terminals move less than the tolerance, which a slow sweep or a small-signal point never exceeds. The option now sits in the channel fixture, which only the transient decks include.

## Faster transient settings missed the accuracy bar

xtrtol=7 with device bypass moved the typical staircase from 18.407 dB and 0.229% (reltol 1e-4, trtol 1, no bypass) to 18.490 dB and 0.748%, against a bar of 0.05 dB and 0.05 points (carrier-timed POR revision, commit 4afd4d1). Without these settings a staircase run does not finish within signoff's 30-minute limit, so they are kept and the miss stands in the pending list. The comparator's small internal nodes carry less charge than the solver's charge tolerance, so its switching instants follow the time step, and that is the likely root of the error.

## Wake-up slower with the new modulator

The wakeup row, met at 45 to 49 cycles by the first circuit, gave 193 cycles at tt and 256 at fast (sign-off run on 868f095). The replica loop of the new modulator has a 10 pF Miller capacitor and settles in about 25 to 30 us after the enable, and the envelope still moves by more than 2% late in the pulse. Not mended yet.

## First-stage pair too far from its tap

The first-stage pair (xma1, xma2) was first drawn as two fingers of W 15 um each, and Magic's full rules found six places where the N diffusion lay more than 15 um from a p-tap (LU.2), because the row's only tap strip runs along the gate side of the devices. Three fingers of W 10 um keep all of the diffusion within about 11.5 um of the strip, and the modulator passes DRC (modulator layout, `signoff run --only drc`).

## Shortened resistor segments failed LVS

A long res_high_po resistor is drawn as straight segments in series, because a bent one extracts longer than it simulates. Each added segment also adds a contact head, about 0.97 um of equivalent length at W 0.35. Segments shortened to keep the total resistance, against a single device in the schematic, failed LVS, because netgen merges series resistors and compares their total length (a scratch cell gave L 20 in the layout against 25 in the schematic). The schematic now lists the segments that the layout draws, each shortened so that the total keeps the single device's value. The modulator bench gives the same k/R_tri as before within 0.02 uA/V at all three corners (schematic).

## Replica loop too slow for the wake-up

After the enable, the triode gate took 11 to 16 us to settle within 1% in block runs, and in the channel the envelope at cycle 46 was still 10% high, so the wakeup row missed. The loop settles linearly at its 25 to 31 kHz crossover, and the first stage's weak-inversion pair ties slew rate to gain-bandwidth. A 3.4 pF Miller capacitor with an 800 kOhm zero resistor raises the crossover to 77 to 128 kHz at 53 to 70 degrees (ssf_loop, extracted modulator, three corners), and the gate settles within 1% in 3.6 to 6.4 us after the enable with no overshoot (block transient with a 2 us supply ramp). The earlier start-up kick with a large zero resistor does not return, because the first stage now waits at its diode level.

## Matched comparator pair turned on late

A common-gate pair of W 16, L 2 a side (32 um2 each) with long single-finger sinks cut the on-state offset from 6.7 to 2.6 mV one sigma in a scratch bench that drives pz of one comparator with a slow ramp (tt, 16 to 20 mismatch draws). With the sense device equal to the reference and 3 uA in the reference, it turned on about 80 mV of pz later than the first comparator in the same bench at 25 mV/ns. The sense current as pz reaches VRECT sets the turn-on time, not the armed threshold. In weak inversion a lower threshold current only adds the time the current needs to grow back, so moving the threshold did not help. The sense device now carries about 6 uA at VRECT while armed (see the steered sink below), and the first trip point is below 1 V.

## Switched sense sink pulled the decision node at the hold edge

With the on-state sink switched in at its drain, the drain sat at 0 V while armed. When the hold node closed the switch, the long device's drain charge and the step of sink current pulled the decision node down by up to 1.4 V. With a clamp on the decision node (fast corner, 4.5 V peak) it crossed the first trip point: the pass device opened on +280 uA of forward current and closed again 1 ns later, with two gate pulses a half cycle and 47 edge-peak cycles. The same deck stopped at cycle 50 showed none, so the glitch also followed the time step. A 5 uA reference without the clamp did the same in the scratch ramp bench, and a faster arm discharge (2 uA) gave forward turn-off at +202 uA at tt and 3.2 V peak. With the switch at the sink's source instead, the sink had to charge its own source node at every turn-on, and turn-on moved to +51 mV at the fast corner (84 edge-peak cycles, VRECT 2.088 V). The sink is now steered between the reference and the decision node (rectifier bench, schematic).

## Steering pair with a gap

The first steered sink had its reference switch on the arm node and its sense switch on the hold node. The reference switch opened as soon as the arm node fell below about 1.9 V, some 4 ns after turn-on, while the hold node rose only after about 28 ns. In between, neither switch conducted, the sink's drain fell to 0.07 to 0.7 V, and at the hold edge the decision node dipped to 1.45 to 1.59 V against a trip point near 1 V (tt, 3.2 V peak). The reference switch is now driven by the inverse of the hold node, so it opens one inverter delay after the sense switch has closed. The sink's drain then stays at 0.74 V or more and the decision node at 2.03 V or more through the hold edge, with the rectifier figures unchanged (-175.6 against -176.9 uA, VRECT 2.205 V).

## Long sinks with narrow fingers stopped the simulator

nfet_g5v0d10v5 at L 8 with fingers of 1.5, 2 or 3 um stopped ngspice with "Pclm is not positive", with and without mismatch, while the same widths in one finger ran. The long sinks are single-finger devices.

## Envelope gain fell with the matched comparator

The first matched comparator (commit 782a69b) balanced its pair to about 0 mV while on and relied on the larger pair's slower decision for the reverse turn-off. The pass device then opened at -177 uA at 3.2 V peak and -393 uA at 4.5 V peak against -86 and -185 uA before, and the typical staircase at 4.5 V peak gave 16.69 dB against the 17 dB floor, with 1.31% of nonlinearity and no edge-peak cycle (schematic, one staircase run). The rectifier bench shows the same loss in its VRECT modulation for the 26 to 48 uA load step, which follows the rectifier's output resistance: 136.9 and 124.8 mV at 3.2 and 4.5 V peak against 165.6 and 152.7 mV with the first comparator, about 1.7 dB. About 10 pC a half cycle flowed back at 4.5 V peak, and how much of it flowed back depended on VRECT.

Three changes were tried in the rectifier bench at tt. A static reverse offset of about 5 mV lowered the VRECT modulation further (157.9 to 144.3 mV at 3.2 V peak with a smaller pair), because the charge lost at a fixed reverse voltage falls as VRECT falls. A smaller pair (W 8 and 16 at L 1, 4.4 mV one sigma) kept 156 to 158 mV at 3.2 V peak, but one of the five samples turned off at -39 uA and had 58 cycles with the peak on an edge. A clamp of two diodes on the decision node and an on-state threshold about 6 mV forward of the balance kept the matched pair and gave 155.4 and 137.2 mV at 3.2 and 4.5 V peak, with turn-off at -106 and -188 uA. With the weaker first pull-up of the next entry it gives 154.5 and 144.5 mV, with turn-off at -141 and -252 uA, and that is the comparator now. Its VRECT modulation is still 0.6 and 0.5 dB below the first comparator's, and the staircase has not been rerun with it.

## Clamped decision node drew current at 4.5 V peak

With the decision node clamped near 2 V while on, the first inverter's pull-up (W 1, L 0.5) conducted whenever VRECT stood more than a threshold above it. One comparator drew 12.6 uA from VRECT at 4.5 V peak against 8.6 uA at 3.2 V (rectifier bench, tt, gate charging included). A pull-up of W 0.42, L 1 brought it to 10.3 uA.

## Turn-off delay of the matched comparator

The larger pair and its 3 uA of on-state current decide more slowly than the first comparator's small pair at 6 uA, about 20 mV of pz against 14 mV in the scratch ramp bench. A second trip point for the on state, a smaller first inverter and a pair at L 1 each gained at most 2.6 mV of it and were not kept. More on-state current would exceed the comparators' 16 uA budget, because the steered sink flows at all times.

## Drawn comparator turned off late

With the matched comparator drawn and extracted, the pass device opened on 370 to 520 uA of reverse current against 132 to 271 uA on the schematic, and the mean VRECT of the rectifier bench fell to 2.015 V at the slow corner and 2.050 V at tt, under the 2.1 V of rectifier_vrect (rectifier bench, extracted comparator, tt, slow and fast). The first arrangement ran every net's track across the whole 137 um row and gave the decision node 43 fF of wiring against the 3 fF estimate, and in a schematic run with the extracted capacitances added by hand the decision node alone moved the turn-off from -173 to -305 uA (comparator bench, tt). The sense sink's devices now stand under the pair in the middle of the sinks, the pair's fingers share their drains, and the arm node's MIM has its own plate lead beside the rows, which left 23 fF on the decision node. The remaining delay is taken back in the circuit: the sense sink went from 0.5 to 0.75 uA, which gives 155 mV of VRECT modulation, 2.141 V at tt and 2.108 V at slow, and no edge peaks at tt (rectifier bench, extracted). At 1 uA the pass device opened on forward current in some cycles, with 41 and 69 edge-peak cycles at tt and slow.

## Release request on the edge of its sampling window

The third restart attempt kept the level-timed POR and added two things. The rail discharge's gate now also drives small NMOS clears on every LDO and POR node that times the release, and the latch output (now rel) passes through two set-only latches before it becomes por_n: the first takes rel while pzp is high, the second passes it on while pzn is high. With only the LDO clears and the two latches, both pulses of the restart bench at tt and 3.2 V peak released at cycle 9.55, 0.40 cycle from the nearest clk edge, against 9.38 and 9.10 before (restart bench, schematic with the extracted bridge and modulator). rel itself still rose at cycle 9.38 on the first pulse and 9.19 on the second, with every POR node cleared as well, because VRECT charged faster in the second pulse from cycle 1.5 on (1.29 V against 1.19 V at cycle 2). That difference comes from the rectifier's own state, not from the LDO or the POR. At the slow corner rel rose at cycle 12.449 on the first pulse, within a thousandth of a cycle of the end of the pzp window, and 0.56 cycle later on the second. Both happened to miss that window and released together, but the continuous rel could fall on either side of it at any corner.

The enable ok is now charged only while pzn is high: a 5 V inverter on pzn switches a PMOS in ok's pull-up, and the pull-up's length went from 20 to 8 um to keep the mean ramp. The latch can then only start to set in the pzn half cycle, well away from the end of the pzp window that samples rel. In the restart runs of commit 6ede270 rel rose between 0.64 and 0.94 cycle into its carrier period, or up to 0.24 cycle into the next one where a packet had left ok just past the latch's threshold and the latch took longer to regenerate (slow corner, 3.2 V, first pulse). It would have to take half a cycle to miss the pzp window. The PMOS of the VDD-low detector in ok's pull-up was dropped, because xvin2 already holds ok down while VDD is low. In all, the attempt adds 34 transistors to the channel (28 in the POR, 6 in the LDO), most of them clears, so each channel run costs more, not less.

## Clear devices kicked small nodes below ground

With the clears driven straight from the discharge gate, the node between ok's two pull-up devices sat at -57 mV and the VDD-low detector's output at 55 mV at the next arrival (restart bench, tt, 3.2 V). A weaker pull-down on the discharge gate slowed its edge, but at the slow corner it also held the discharge on into the next pulse, and the release moved by 4.0 cycles. The strong pull-down is back. The clears now take their gate through 1 MOhm, the detector output has its own clear, and ok's pull-up has a single inner node with a 3 x 3 um MIM capacitor, because the RC alone still left that node at -50 mV.

## Discharge still on at the next arrival at the slow corner

At the slow corner and 3.2 V peak the rail discharge starts about 1.8 us after the last pzp peak, against about 0.9 us at tt, and its window has not closed when a pulse follows a 3 us gap. The discharge then holds VRECT near 0.4 V for about four cycles of the next pulse, because pzp cannot rise far enough to refresh the carrier detector, and the second pulse released at cycle 14.56 against 11.56 (restart bench, schematic, commit 6ede270). The circuit of main shows the same late discharge (VRECT still at 0.85 V at the second arrival in an earlier restart run of main at slow). Earlier runs of this attempt matched at slow (cycle 13.56 on both pulses) with VRECT at 0.30 V at the arrival, so the result depends on how far the discharge has got. The carrier and window time constants must be set so that the discharge ends within the shortest gap at the slow corner. This is not mended yet.

## Release on the pzp edge after a long gap

In the wakeup bench at tt the first pulse released at cycle 9.56, but the second, after the 20 us gap, released at 9.05, and the chopper phase moved by 1.0 cycle with a capture margin of 0.10 (weak keepers, commit 6ede270). The second stage had passed the moment the first set, at the start of the pzp window, although pzn should then be near ground. After a long gap the floating piezo's common mode has moved, and near the zero crossing the low terminal is not yet held down, so a pzn NMOS with a weak keeper against it already conducted enough. The same circuit at slow released both pulses at 11.56. The keepers are now as strong as the set stacks (L 0.5 instead of 2), so a stage sets only once pzp or pzn has risen well above the NMOS threshold.

## Envelope gain under 17 dB at the slow corner with the drawn comparator

With the drawn comparator and its 0.75 uA sense sink, the staircase at the slow corner and 4.5 V peak gave 16.31 dB against the 17 dB floor, and 18.15 dB at 3.2 V (staircase, extracted bridge, modulator and comparator, schematic elsewhere). The reverse current at turn-off grows with VRECT and lowers the rectifier's output resistance, and the first comparator's 17.9 dB at that point had left little margin. The OTA's feedback capacitors went from 0.290 to 0.249 pF, a closed-loop gain of 13 against 11, which adds about 1.3 dB at every corner. The OTA loop keeps 107 degrees and the common-mode loop 65 degrees, and the input noise falls to 49 to 54 nV/rtHz (ota_loop and noise benches, three corners). The sign-off run is the first channel run with this ratio.

## Carrier-timed release reset the channel during a pulse

The third restart attempt (the packet-charged enable, the two set-only stages on pzp and pzn, and the node clears above) met capture_margin and release_residual at every point of the restart bench, but in the sign-off run's record bench por_n fell again during the pulse: at cycles 35, 81, 199 and 282 at tt and 3.2 V peak and six times at the slow corner and 4.5 V peak, so the sequencer restarted, five chop edges fell out of place and the record gain fell to 14.59 dB at the slow corner (record bench, extracted bridge, modulator and comparator, clean clone of 1c0fab1, run stopped once this was seen). The restart and wakeup benches hold a static input for at most 256 cycles and never showed it. The cause was not traced. The attempt is taken out of the channel, which keeps the level-timed POR and the first LDO, and the restart rows stand in the pending list with the figures of the sign-off run.

## POR latch flipped within one time step

In the sign-off run on f9726f0 the staircase at tt and 3.2 V peak had one chop edge out of place. At full-scale input VRECT fell to 2.04 V in the deepest chop phase, under the ratio comparator's trip level, so the latch held por_n on its own feedback. At cycle 196.12 qb went from 0 to 1.53 V and por_n from 1.80 to 0.10 V within one time step of 3.6 ns, with ok, above and VDD unchanged (1.80, 0.00 and 1.80 V), and the sequencer restarted two cycles later. Both latch nodes carried only a few femtofarads. The same deck with device bypass off kept por_n high, and so did the deck with 50 fF MIM capacitors on qb and por_n and bypass on (first 200 cycles of the staircase, tt, 3.2 V peak, extracted core). The capacitors stay in the POR. With them the staircase at tt and 3.2 V gave no chop edge out of place and 3.47% overdrive share, and mismatch sample 1, which had the same slip and 10.9%, gave 3.54% (signoff sim, staircase, tt, 3.2 V peak, samples 1 and 2, Magic's extraction of the drawn blocks).

## Fourth restart attempt: the third with hold capacitors

The carrier-timed release of the third attempt had reset the channel during modulated pulses. Its latch and its two set-only stages are small nodes like the level-timed latch that flipped within one time step (above), and the stages' set devices take pzp and pzn on their gates. The third attempt was merged again with a 50 fF MIM capacitor on qb, rel, ab, a, bb and por_n. The record bench then kept por_n high through the whole pulse at tt and 3.2 V peak (19.87 dB, no chop edge out of place) and at the slow corner and 4.5 V peak (17.52 dB), where the third attempt had reset four and six times (signoff sim, record, old comparator with the pair at L 2, reduced netlists, branch restart4). The restart bench at tt and 3.2 V gave a capture margin of 0.43 cycle and 23.9 mV of residual, both met, but the release moved from cycle 12.58 to 10.58 after the 3 us gap, two whole carrier cycles. The wakeup bench gave 1.0 cycle of phase shift and 34 mV of residual at tt, and 8.0 cycles and 1120 mV at the slow corner (same branch). The second pulse's VRECT rises faster because the rectifier and the floating piezo keep charge through the gap, and the slow corner's rail discharge fails (next note). The attempt stays in the channel, because it meets the capture margin and the residuals at tt and no longer resets during a pulse.

## Rail discharge too weak at the slow corner

At the slow corner and 0 C the discharge gate rises to only about 0.93 V, 1.5 to 2.5 us after the last pzp peak, and the 20 um discharge devices (nfet_g5v0d10v5) carry about 24 uA at that gate voltage against 79 uA at tt. VRECT then falls from 2.3 to about 1.04 V in 5 us and stays near 1.1 V through a 20 us gap (short wakeup deck, 40-cycle first pulse, slow, 3.2 V peak). The hold supply that feeds the gate reaches only about 1.47 V there, pzp's peak less a cold source junction, and the gate's two PMOS pull-ups run with less than a threshold of overdrive. Widening both discharge devices to 100 and 200 um made it worse: the larger gate load kept the gate at 0.47 and 0.25 V before the window closed, and VRECT still stood at 1.34 V after 7 us (same deck). Native devices (nfet_05v0_nvt, W 5 L 0.9) need far less gate: at 0.9 V they carry about 0.24 mA at the slow corner, and at 0 V they leak about 20 nA there and about 1 uA at the fast corner and 70 C (DC runs of one device). With them VRECT fell from 2.29 V to 0.05 V within 3 us of the last pzp peak at the slow corner, and W 10 was no faster (same short deck). They replace both discharge devices. The wakeup bench at the slow corner then gave 0.0001 cycle of phase shift after the 20 us gap, where it had given 8.0 and 9.0 cycles, and 254 mV of residual on por_n, whose clear device is still a 5 V nfet. After the 3 us gap of the restart bench the release moved from cycle 14.58 to 1.42, with 1539 mV left on the LDO's start-up hold node and a capture margin of 0.17 cycle, because at that corner the discharge starts 1.5 to 2 us after the last peak and the 5 V clear devices have too little gate to empty the hold node before the next arrival (signoff sim, restart and wakeup, slow, 3.2 V peak, commit f0ebc11's circuit).

## OTA loop bench dead at the slow corner with the reduced modulator

In the sign-off run on f0ebc11 the OTA loop bench gave no figure at the slow corner: the closed-loop gain at 1 kHz was 8e-5 and no crossover was found. The printed operating point was the intended one (output common mode 0.86 V, which is right at the corner's 1.71 V supply), but each `ac` analysis solves its own operating point, and with the default solver it landed on another: the OTA's input gates at 0.356 V instead of 0.855 V, the input pair cut off and both outputs at the rail (the same deck with a second `op` after the `ac`, slow). In this bench both switch phases are open, so the input gates are held only by leakage and gmin, about 4 pA/V. A sweep of a source forced on both gates from 0 to 1.71 V gave one zero crossing of the gate current, near the precharge level, so the OTA has no second stable state; at 0.356 V the gate current was only -0.3 pA, inside ngspice's 1 pA current tolerance, and Newton accepted it. `.option klu` was not a cure: with a nodeset at 0.356 V the deck went dead with KLU as well. The bench now holds both gates at the precharge level through 10 GOhm, 25 times the gmin conductance, which gives 107.1 to 107.9 and 64.8 to 68.5 degrees at the three corners, within 0.07 degree of the margins without the resistors where those had a value (signoff sim, ota_loop, tt, slow and fast). The noise bench has the same open gates and now carries the same resistors, noiseless, and gives the same 50.9, 49.0 and 54.3 nV/rtHz as before (signoff sim, noise, three corners).

## Comparator turn-on spike hidden by the 5 ns step

With its pair at L 2 the drawn comparator opened the pass device about 100 to 130 mV above VRECT, because the sense current grows too slowly with pz for the decision node to reach its trip point before pz has passed VRECT. At the channel's 5 ns step the spike was under-resolved, and the typical staircase showed 3 edge-peak cycles and 3.2% overdrive share, against 52 and 30.7% in the reference run and 38 and 12.7% at a 1 ns step (staircase, tt, 3.2 V peak, drawn core of f9726f0). The pair went to L 1 at the same W, and the first driver's pull-up to W 2. The rectifier bench at a 1 ns step then gave no edge-peak cycle and 3.90 to 4.54% overdrive share at tt, slow and fast and 3.2 V peak, against 3 to 84 cycles and up to 52.8% (rectifier_fine, reduced netlists), and the sign-off run on f0ebc11 met edge_peaks and overdrive_share at every point and sample. L 0.5 was tried and dropped, because the sense device's output conductance added a forward offset that grew with VRECT (1.3 mA of reverse current at turn-off at the fast corner in the comparator bench).

## Comparator hold-off released too early

A pass device must conduct only on its comparator's decision, so an unbiased comparator now holds its decision node low. The first hold-off was a pull-up gated by the bias node nb, which let go once nb passed about 0.3 V, well before the sinks carried their current. Both pass gates still stayed low through cycles 3 and 4 of the first pulse (restart bench with gaten saved, tt, 3.2 V peak, extracted comparator). The hold-off that is kept compares a 0.2 uA copy of the current at ib with a 0.5 uA copy of the bias diode's current, so it holds the decision low until the diode carries about 40% of its current (VRECT near 1.45 V at tt), and it sits at 70 to 80 mV once biased at any VRECT from 1.8 to 4.6 V at the three corners (DC sweep). With it no start-up cycle has a pass gate low throughout at tt, slow or fast, and both pulses of the restart bench at tt released at cycle 10.579, where they had released at 12.579 and 10.579 (restart bench, tt, 3.2 V peak).

## Comparator nodes pulled below ground by the falling rail

With clears only on the nodes that kept positive charge (nb, armed, hold, holdb, n1 and gate), the falling VRECT pulled the decision, reference, steered-sink and hold-off nodes to about -0.37 V and the arm sink to -0.24 V through their junctions and gate capacitance, and the second pulse released a cycle early again (10.578 against 9.579, restart bench, tt, 3.2 V peak). Clearing all thirteen internal nodes removed the difference. An NMOS clear pulls a negative node up as well as a positive one down, because its drain and source swap.

## Comparator drawing with the hold-off moved the turn-off

The first drawing of the hold-off and clear devices gave the decision node 29 fF of wiring against 25 fF, and ran the hold-off node's track beside pz's track with 2.65 fF of coupling, and the turn-off came about 50 uA later (comparator bench, extracted, tt). The channel now places the steered-sink, decision and first-inverter nodes on the lowest tracks and the hold-off, ground and clear nodes on the highest, which keeps the decision node at 25.5 fF and the turn-off within 20 uA of the previous drawing at every corner at a 0.2 ns step (comparator bench, scratch deck).

## Rail discharge rebuilt around the carrier, the window and the piezo voltage

At the slow corner the discharge started 1.5 to 2 us after the last peak, ran into the next pulse after a 3 us gap, and could not see that pulse because the clamped store kept pzp near 1.15 V. After a 20 us gap its gate floated at 0.58 V. The discharge now compares the carrier with a third of the window, both peak-detected from pzp and pzn, ends at an arrival sensed from pzp - pzn, and shuts itself once VRECT is empty. The attempts on the way, each in the restart bench or a scratch copy of it with the nodes of the POR saved (schematic POR, drawn blocks extracted):

- A carrier inverter supplied from the window switched only to about 0.5 V, 2.5 us after the last peak at the slow corner, because the window then stood at 1.3 to 1.7 V, under the sum of the two thresholds. A native differential pair whose tail follows the window replaced it.
- The hold supply charged from pzp through a source junction reached only 1.41 V at the slow corner and 3.2 V peak. It is now charged from VRECT through a native diode and reaches 1.74 V.
- A hold left charged at the end of one discharge took 28 mV less from the store in the next pulse and moved its release by one cycle (slow, 4.5 V). The hold and the window are now emptied at the end of every discharge.
- The clear line's 30 ns falling edge kicked the ratio comparator's nodes and the valid and low detectors 30 to 48 mV below ground (slow, 4.5 V). The clear line now falls through 1 MOhm and an 8 x 8 um MIM capacitor, in about 0.25 us.
- validb was kicked to -80 mV through the gate's input PMOS when the hold was emptied. A smaller input device and a 4 x 4 um MIM capacitor on validb hold it.
- The low detector's output drifted up from the inner nodes of its PMOS stack, 102 mV after 8 us. Both inner nodes are now cleared.
- The LDO's compensation capacitor dragged its second-stage node below ground as VDD fell, and over 20 us that charge leaked into the mirror node (-46 mV at tt) and VDD. The LDO's two stage nodes are now cleared too.
- A keeper on VDD removed a 20 to 37 mV creep of VDD through a 20 us gap, but it held on through start-up, slowed VDD's rise and moved the release by one cycle; its gate load on the por_n clear also delayed the assertion past an arrival 1.98 us after the last peak. It was taken out, and the creep stays (within the 50 mV of the residual rows).

With these, every cleared node, VRECT and VDD is under 35 mV at the next arrival after the shortest gap at the three corners and both amplitudes, against 1539 mV on the LDO's hold node before (scratch restart deck at the shortest gap, schematic POR without the comparators' clears).

## Comparator nodes below ground at the next arrival

With the comparators' clears and the rebuilt discharge together, both pulses of the restart bench release on the same cycle at the three corners and both amplitudes, but the largest residual is 46 to 62 mV, always a comparator node below ground, most often the hold-off node (restart bench at the shortest gap, signoff sim, three corners, 3.2 and 4.5 V peak). The nodes stay at 0 V while the clear line is high and go negative as it falls from about 0.9 to 0.1 V, when the clear devices are already under their threshold and only their gate overlap couples the falling line into nodes of a few femtofarads (-62 mV on the hold-off node, -56 mV on the clamp node at slow and 4.5 V peak, nodes saved every 0.2 us through the gap). The floating piezo's negative common mode adds to it: with the piezo's float resistor at 1 MOhm in place of the bench's 100 MOhm, the worst node at fast and 4.5 V went from 58 to 44 mV (the same deck rerun by hand). After a 20 us gap the same nodes stand at -43 to -70 mV (wakeup bench). A forcing test separated the two causes: the restart deck of the sign-off run on b17e0a3, rerun by hand with two NMOS holding pzp and pzn at ground while the clear line is high, left the pass-gate node at -10 mV instead of -55 mV at tt and 3.2 V peak, but the hold-off node still at -57 mV, and gave 61.6 mV at slow and 4.5 V peak as before. The small nodes follow the clear line itself: between 0.7 and 0.05 V of clear the hold-off node moves by 8.6% of its fall, the hold node by 6% and the driver node by 4.5% (nodes saved every 0.1 us), which was then read as the gate overlap of a minimum clear device; the extracted netlist later showed it to be mostly the drawing's own wiring (see "Clear line coupled into the comparator nodes through its wiring" below). This was not mended here. A slower clear edge does not help once the devices are off, capacitance on the hold, driver and clamp nodes would slow the comparator's decision, and native clear devices would leak tens of nanoamperes into the bias and clamp nodes during a pulse at the fast corner. Holding the clear line until the next arrival would keep every node at 0 V there, but the hold and the window are emptied on the clear line's fall, so that needs another end-of-discharge signal. The release_residual rows stand in the pending list.

## Clear line held until the next arrival moved the release

The first attempt on the residuals above held the clear line high through the gap on its capacitor (no bleed resistor, the native diode at L 4) and pulled it down at the arrival through two NMOS gated by pzp and pzn, with the hold and window emptied from the discharge gate's fall instead. Every residual fell to 3 mV at the arrival, but the second pulse released a cycle late at slow and 4.5 V peak (12.561 against 11.562, restart bench at the shortest gap). The first node to differ was the pass gate: held at 0 V by the clear line for the first 0.2 cycle of the second pulse, it let the pass device conduct forward where the first pulse's comparator had already pulled its gate towards VRECT, so VRECT stood 30 mV higher at cycle 0.5 and the enable's first packet came out smaller (0.173 against 0.235 V). Forcing the comparators' and the LDO's gate clears to VRECT instead of ground, in a copy of the run folder, left the release a cycle late: in the first pulse the comparators' small nodes charge to 0.1 to 0.4 V by coupling within the first quarter cycle, and nodes held at 0 V until the clear line falls cannot follow that. The change was taken back.

## Clear line coupled into the comparator nodes through its wiring

In the extracted comparator the clear net coupled 2.65 fF into the hold-off node (of 27.6 fF of its wiring), 1.34 fF into the hold node, 1.12 fF into its inverse and 0.84 fF into the clamp node, against about 0.2 fF of gate overlap in a minimum clear device (cgdo of the 5 V NMOS, 0.43 fF/um). The clear track lay on top of the channel, so its thirteen risers crossed every other track, and each clear device's gate riser stood beside the strip of the node it clears. The drawing now puts the clear track lowest with the ground track above it as a shield, and draws each driving device with the cleared node on its first strip and ground on its last, so that the clear riser beside it faces ground. The clear net's coupling fell to 0.22 fF on the hold-off node, 0.41 fF on the hold node, 0.29 fF on its inverse and 0.37 fF on the clamp node; the comparator's wiring fell from 487.6 to 440.2 fF, and its own configuration still passes (turn-off current -454 to -207 uA, comparator bench, extracted). The largest residual at slow and 4.5 V peak went from 61.6 to 36.8 mV (restart bench at the shortest gap).

The pass gate then stood 50 mV below ground at tt and 4.5 V peak, with all the small nodes 30 to 45 mV below ground, moving together as the clear line fell from 0.33 to 0.05 V: the floating piezo's common mode, held nowhere, carried them through the pass devices' overlap and the common-gate pair. Two NMOS in the POR now hold pzp and pzn at ground while the clear line is high; the largest residual at tt and 4.5 V fell from 49.6 to 33.8 mV, with the pass gate no longer among the largest (restart bench).

## Release a cycle early after a 20 us gap at tt

With the two fixes above, every residual stood under 42 mV at the three corners and both gaps, but the wakeup bench at tt released its second pulse a cycle early (9.580 against 10.579). VDD stood 13.8 mV above ground at the second arrival: the OTA's outputs (0.38 V), the modulator's filter nodes (0.45 V) and other VDD-domain nodes that no clear reaches drain into VDD through their PMOS drain junctions over the gap (13.8 mV at tt, 36.8 mV at fast and 6.8 mV at slow in the wakeup bench; the nodes were read in a 20 us copy of the restart deck with them saved). The same deck with `.ic v(xchip.vdd)=0.0138` before the first pulse released that pulse a cycle early too. The cause lay in the enable, though: it charged in packets, one in each pzn half cycle, its first packet cut short by where in the cycle VDD became valid, and its third plateau stood within 6 mV of the latch's threshold (0.715 V in the first pulse, 0.721 V in the second), so any few-millivolt difference in start-up picked the cycle. Holding VDD at ground through the gap by force did not help in a 20 us copy of the restart deck: the plateau still crossed.

Attempts on the enable, each in the restart bench at tt, slow and fast or a 20 us copy of it:

- Sampling validb at each rise of pzn made the packets whole except the first, which lowb, the VDD-low detector, still falling, cut short through its own pull-down on the enable.
- Sampling nor(validb, lowb) made every packet whole, but the sampled node sat near 0.6 V for twelve cycles at slow and 4.5 V: the feedback inverter (L 4) held it against the W 0.42 pull-ups. Pull-ups at W 1 and feedback at L 20 mend it.
- Whole packets by charge sharing still put a plateau within 5 mV of the threshold at tt, because the plateaus moved by about 7% between corners.
- The enable now counts: a seven-stage dynamic shift register, clocked by pzp and pzn, carries the sampled valid through three carrier cycles, and the enable is the register's output and the present sample. Without a reset the stages kept what they caught while VDD rose and the enable rose with the first valid sample; the register is now held in the invalid state while the sampled valid is low.

The restart bench now prints the valid margin: how far the valid level's rise lay from the nearer sampling edge, as a share of the carrier period.

## Second pulse a cycle early at slow and 4.5 V after the shortest gap

With the counted enable, every locked point but one released both pulses on the same cycle. At slow and 4.5 V peak the second pulse's VDD stood 16 to 18 mV higher from the regulator's first conduction (cycle 2.5) on, and its valid level rose half a cycle earlier, across a sampling edge (restart bench, sign-off run on a8482f0). Forcing tests in copies of that run folder, each holding nodes at ground through 1 kOhm for the microsecond before the second arrival, left the shift with VDD alone, with the drivers' outputs and clk, and with the OTA's outputs and inputs and mod_en, and removed it with the modulator's capacitor nodes xp, xn, cz and td. That record read the cause as those nodes, which no clear reaches. It did not hold:

- Attempt 1, a clear input on the drawn modulator: six thick-oxide NMOS on xp, xn, cz, td, a1 and dt, drawn and extracted (the modulator's DRC, LVS and extraction passed). The nodes stood within 57 mV of ground at the arrival, and the second pulse still released a cycle early (1.0001 cycles; restart bench, slow, 4.5 V). The change was taken back. In copies of that run folder, holding every node of the modulator and the OTA (110 nodes) at ground for the 0.5 us before the arrival left the shift (0.9997), and so did the OTA's and the modulator's bias inputs pulled to VDD while por_n was low (1.0005) and every node of the clock shifter, the drivers, the chopper and the LDO (0.9997). Every node of the POR removed it (0.00007), and so did its five end-of-discharge nodes alone: empty, pclr, the two taps of empty's delay resistor and the node between its two pull-downs (0.0007). A dump of every node at the arrival showed empty at 1.07 V and pclr at 1.08 V: their pull-downs need VRECT and VDD up, so pclr kept the hold and the window at ground through the first cycles of the second pulse, where a pulse from 0 V charges them from the start. The earlier result on the modulator's nodes was not reproduced with the modulator's clears in place (those runs), and its path was not traced.
- Fix: four NMOS that sense pzp - pzn, as the arrival detector does, pull empty and pclr to the low terminal within half a cycle of the arrival. At slow and 4.5 V the second pulse's valid level then rose 0.01 cycle from the first's, against 0.6 before, and both released at 13.562 (restart bench). At four of the other five points, though, the two pulses now released a cycle apart, each way.
- A continuous measure replaced the release cycle for the diagnosis: the time at which the second pulse's valid level and VDD cross fixed levels, less the first pulse's, in carrier cycles. At every point the second pulse was 0.02 to 0.06 cycle ahead. At slow and 3.2 V, holding the POR's hold and window at ground before the arrival removed the lead (0.006 cycle): there the hold was still emptying at the arrival (0.53 V), because pclr rises only once the clear line has fallen under about 0.2 V. At fast and 3.2 V, holding the OTA's and the modulator's bias inputs at ground, which stood 0.26 to 0.4 V below ground at the arrival, matched the release cycle. Attempt 2, thick-oxide clears on those two nodes, left them within 15 mV of ground but the lead as it was (0.041 cycle against 0.044), and moved the release of both pulses by a cycle; it was taken back.
- Holding every node of the channel at ground before the arrival (268 nodes) made the two pulses' VDD and valid level agree within 0.002 cycle, and the enable still rose a cycle apart (6.543 against 7.544; restart bench, fast, 3.2 V). The third stage of the shift register had changed at the same edge as the second in the first pulse (5.968), and half a cycle later in the second (6.539): with every stage clocked by nzb and its inverse nz, a stage opened while the one before it was still shutting, in the inverter delay between the two, and a rising sample raced through two stages in some pulses and not in others. The valid margin did not show it, because the race lay after the sampling latch.
- Fix: the even stages and the sampling gate pass while pzp is high and the odd stages while pzn is high. One terminal is held near ground while the other swings, so no two stages pass at once. All six locked points then released both pulses on the same cycle (at most 0.0007 cycle of shift, valid margins 0.008 to 0.46; restart bench at each point, signoff sim, drawn blocks extracted).

At slow and 3.2 V peak the hold still stands near 0.5 V at the arrival after the shortest gap, and the valid margin there is 0.008 to 0.011 cycle, so that point rests on the two pulses' near-equal start more than any other.

## Release latch set during start-up with slow NMOS and fast PMOS

At the crossed corner of slow NMOS and fast PMOS (0 C, `make crossed`), the restart bench's measurement stopped: in both pulses the release latch set for about a quarter cycle at cycle 5.4, while VDD stood near 1.15 V, the sampling stage caught it, and por_n rose to 1.01 to 1.06 V for about 35 ns before the latch reset and cleared both stages; the real release followed at cycle 11.57 in both pulses. The same glitch is in the run of that corner on the circuit before the changes above, where the measurement happened to read it as the latch's set without stopping (trip margin -0.53).

- First mechanism: qb, which is high in reset, was cleared to ground and held there by its 50 fF capacitor to ground while VDD rose through 1 V, so rel followed VDD through its inverter. Pulling qb to VDD through 10 kOhm in the second pulse of a copy of the run folder kept rel at ground there. Attempt: the capacitors of the nodes that are high in reset (qb, ab, bb) now go to VDD, so those nodes rise with VDD. qb then followed VDD (0.76 to 1.03 V), and the six locked points still released both pulses on the same cycle, but the latch still set at that corner.
- Second mechanism, not mended: the enable, nor(sr7, vlb), floated up to 0.92 V at that moment, because the sampled valid and its inverse (vl, vlb, thick-oxide devices) sat at 0.4 to 0.55 V while VDD rose through 1.0 to 1.2 V, so the shift register's reset did not hold. The valid detector's output, which should hold the release low through xkill while VDD is low, stood at 0.34 V: its pull-up (W 0.42, L 20, gate at VDD) has too little overdrive while VRECT is less than a volt above VDD. A stronger pull-up moves the valid threshold and adds a standing current from VRECT; it is not made here, and the case stands in the pending list.

The restart measurement now reads the latch set that por_n passed on, the last before por_n rises, and counts the sets that the latch dropped before (`latch_early_sets`); at that corner the first rise of por_n is the glitch itself, so the measurement still stops there.
