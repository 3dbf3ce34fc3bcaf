* Rectifier comparator
.subckt comparator pz vrect gate ib gnd

* bias from the 1 uA sink at ib
xmpb ib ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpm nb ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 1 uA
xmnd nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* reference sink, three 1 uA fingers
xmr1 na nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=3 ad=1.2 as=1.8 pd=5.2 ps=7.8

* sense sinks
* The sense device is twice the reference. While off, one 1 uA finger against 2 x 3 uA
* sets the turn-on threshold about 95 mV below VRECT, ahead of the comparator and driver
* delay on the rising terminal. While on, five more fingers balance the pair, and the
* decision delay on the slowly falling current turns the pass device off on the reverse
* side of zero current.
xms1 no nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xms2 ns nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=5 ad=1.8 as=2.4 pd=7.8 ps=10.4
xms3 no drv ns gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* common-gate pair, vrect against pz, sense twice the reference
* W 4 and 8 at L 1 keep the pair in weak inversion, so Vsg stays near 1 V and the ratios set the offsets
xmp1 na na vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp2a no na pz vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp2b no na pz vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* decision, above while pz is over the threshold
xmi1p n1 no vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmi1n n1 no gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmi2p above n1 vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.9 ps=2.9
xmi2n above n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* arm node: charged while pz is below about 1 V, cleared once the driver has turned the
* pass device on, so there is one turn-on per carrier cycle. It has no feedback, and its
* 25 fF hold the state for the half cycle between the two events.
xmac armed pz vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmad armed drv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xca armed gnd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* on latch
* off = not((above and armed) or on)
xmf1 mf1 above vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf2 mf1 armed vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf3 off on mf1 vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf4 off above mf2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmf5 mf2 armed gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmf6 off on gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* on = not(off or (n1 and expired)); the timer node drives the expired inputs directly
xmn1 mn1 n1 vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn2 mn1 timer vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn3 on off mn1 vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmn4 on n1 mn2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmn5 mn2 timer gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmn6 on off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* The on node holds about 25 fF, so that a change of state moves enough charge for the
* solver's truncation error control to see it, whatever the time step.
xco on gnd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* minimum on-time: 1 uA charges the timer node while on, and it is cleared while off, so
* the turn-off decision is masked for about 25 ns after turn-on
xmt1 mt1 ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmt2 timer off mt1 vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmt3 timer off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xct timer gnd sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate driver, 200 fF of pass gate
xmd1p drv off vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmd1n drv off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmd2p gate drv vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmd2n gate drv gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2

* estimated wire loads
cw1 na gnd 3f
cw2 no gnd 3f
cw3 nb gnd 3f
cw4 ns gnd 2f
cw6 n1 gnd 2f
cw7 above gnd 2f
cw8 armed gnd 2f
cw9 off gnd 3f
cw10 on gnd 2f
cw11 mf1 gnd 1f
cw12 mf2 gnd 1f
cw13 mn1 gnd 1f
cw14 mn2 gnd 1f
cw15 timer gnd 2f
cw16 mt1 gnd 1f
cw17 drv gnd 3f
.ends comparator
