* Rectifier comparator
.subckt comparator pz vrect gate ib clear gnd

* bias from the 1 uA sink at ib
* The sinks are long single-finger devices in strong inversion, so that their current
* mismatch adds little to the pair's offset and their drains stay small.
xmpb ib ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpm nb ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 1 uA
xmnd nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 0.5 uA per um at L 8

* reference sink
xmr1 na nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 3 uA

* sense sinks
* The steered sink draws its 3 uA from the reference until the hold node has risen and
* from the decision node after that. Armed, 0.75 uA of sense current against 6 uA of
* reference puts the turn-on threshold below VRECT and lets the sense device carry
* about 6 uA as pz reaches VRECT. On, 3.75 uA against 3 uA set the threshold forward,
* so that the decision delay on the slowly falling current, and not a static offset,
* opens the pass device on the reverse side of zero current. The drawn decision node
* carries about 23 fF of wiring, which lengthens that delay. The 0.75 uA sense sink
* (0.5 uA before the layout) brings the turn-off back from about 370 to 270 uA of
* reverse current. At 1 uA the pass device opened on forward current in some cycles.
* A static reverse offset would make the lost charge grow with VRECT and lower the
* envelope gain. The reference switch opens one inverter delay after the sense switch
* has closed, so the steered sink never stops and the decision node hardly moves when
* the hold node rises.
xms1 no nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8 ad=0.9 as=0.9 pd=4.2 ps=4.2 $ 0.75 uA, so the turn-off comes before the drawn decision node has slowed it
xms2 ns nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6.1 l=8 ad=3.7 as=3.7 pd=13.4 ps=13.4 $ 3 uA, steered
xms3 no hold ns gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xms4 na holdb ns gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* common-gate pair, vrect against pz
* L 1 rather than 2 makes the sense current grow faster with pz, so the pass device opens
* on the conduction plateau. At the slow corner it opened about 100 mV above VRECT at L 2
* and about 50 mV above at L 1 (rectifier bench, 1 ns step). L 0.5 is not used, because the
* sense device's drain sits at VRECT less the clamp and its output conductance then adds a
* forward offset that grows with VRECT (about 1.3 mA of reverse current at turn-off in the
* comparator bench at 4.5 V). 16 um2 a side give about 4 mV of pair offset (one sigma, the
* 2.6 mV of L 2 scaled by area). Four fingers share their drains to keep the decision node
* small.
xmp1 na na vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=4.8 as=7.2 pd=11.2 ps=18.4
xmp2 no na pz vrect sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=4.8 as=7.2 pd=11.2 ps=18.4

* clamp, two diodes
* The decision node stops near 2 V while on (2.0 to 2.3 V for VRECT of 2.2 to 3.2 V),
* so the turn-off delay grows little with VRECT.
xmc1 no no mc gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmc2 mc mc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2

* decision, high while pz is over the threshold
* The weak pull-up and the wide pull-down put the first trip point low on the decision
* node's swing (1.0 to 1.3 V at tt and VRECT of 2.1 V), and keep the current small
* while the clamp holds the node near 2 V.
xmi1p n1 no vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmi1n n1 no gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmi2p drv n1 vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ W 2 for a faster turn-on edge at the driver
xmi2n drv n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* arm node and minimum on-time
* The arm node is charged while pz is below about 1 V and ramps down at 1.5 uA while the
* pass device is on. Until it has fallen through the hold inverter, about 30 ns at
* 2.2 V, the armed threshold stays in force and holds the decision high. The one-shot
* is this ramp on about 30 fF, not a latch, so no positive feedback loop closes inside
* the comparator.
xmac armed pz vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmad armed drv ma gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmal ma nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.9 as=0.9 pd=4.2 ps=4.2 $ 1.5 uA
xca armed gnd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmhp hold armed vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmhn hold armed gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmbp holdb hold vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmbn holdb hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2

* gate driver, 200 fF of pass gate
xmd2p gate drv vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmd2n gate drv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2

* hold-off while the bias is missing
* Until VRECT can carry the bias diode's current (about 1.45 V at tt), the sinks carry little
* and the decision node has no pull-down. The driver then held the pass gate low through
* whole cycles, and VRECT stalled near 1.06 V. The detector compares a copy of the current at
* ib with a copy of the bias diode's, so it holds the decision low and the pass device off,
* and leaves the body diode to rectify, until the diode carries about 40% of its current.
* Once biased it sits near 75 mV at any VRECT from 1.8 to 4.6 V.
xmup unbiased ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2 $ 0.2 uA
xmun unbiased nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 0.5 uA, L of the bias diode
xmho no unbiased gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ minimum, on the decision node

* clear with the rail
* Every node that keeps charge through a gap is cleared, so that the next pulse starts as
* one from 0 V does. Without these devices nb kept 0.6 V through a 3 us gap, and the arm,
* hold, inverter and gate nodes 0.15 to 0.5 V of either sign. Once nb was cleared, the
* falling VRECT pulled the decision, reference, sink and hold-off nodes to -0.24 to -0.37 V,
* and the next pulse released a cycle early.
* Minimum devices, because clear stands near 1 V for about a microsecond.
xcnb nb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcarmed armed clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xchold hold clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcholdb holdb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcn1 n1 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcdrv drv clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcgate gate clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcno no clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcna na clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcns ns clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcmc mc clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcma ma clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcunbiased unbiased clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

.ends comparator
