* Rectifier comparator
.subckt comparator pz vrect gate ib gnd

* bias from the 1 uA sink at ib
xmpb ib ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpm nb ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 uA
xmnd nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* sinks: reference branch, sense branch, hysteresis
* sense sink 1.125 times the reference: the offset turns the pass device off near 17 uA of
* forward current, which the driver delay brings close to zero before reverse current flows
xmn1 na nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 4 uA
xmn2 no nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=2 ad=1.35 as=1.35 pd=5.7 ps=5.7 $ 4.5 uA
* extra sink while the comparator reads off: turn-on needs about 0.25 V of overdrive, and
* the decision snaps before the pass device moves pz
xmn3 nh nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 16 uA when on
xmn4 no n1 nh gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* common-gate pair, vrect against pz
* L 1 keeps Vov near 0.2 V at 4 uA, which sets the hysteresis step from the current ratio
xmp1 na na vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp2 no na pz vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* comparator output stage, first inverter long to limit crowbar current on the slow edge
xmi1p n1 no vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.9 ps=2.9
xmi1n n1 no gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* blanking node, charged while the pass device conducts and cleared only while pz is low,
* so the comparator can turn the pass device on once per carrier cycle. It is a dynamic
* node: it holds its charge on 25 fF for under half a cycle and has no feedback to latch.
xmlp low pz vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmln low pz gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmbc blank gate vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2 $ slow on purpose: blanked must rise after the pass gate is low
xmbs blank low gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcb blank gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=2.5
xmb1p blankb blank vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmb1n blankb blank gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmb2p blanked blankb vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.9 ps=2.9
xmb2n blanked blankb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* turn-on request, held off while blanked and the pass device is off
* on = not (n1 or (blanked and gate))
xmop1 om1 n1 vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmop2 on blanked om1 vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmop3 on gate om1 vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmon1 on n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmon2 on blanked om2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmon3 om2 gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* last stage drives 200 fF of pass gate in about 2 ns
xmi3p gate on vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmi3n gate on gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* estimated wire loads
cw1 na gnd 3f
cw2 no gnd 3f
cw3 nb gnd 3f
cw4 nh gnd 2f
cw5 n1 gnd 3f
cw6 blank gnd 2f
cw8 blankb gnd 2f
cw9 blanked gnd 2f
cw10 on gnd 3f
cw11 om1 gnd 1f
cw12 om2 gnd 1f
cw13 low gnd 2f
.ends comparator
