* LDO regulator
.subckt ldo vrect vdd vref ib clr gnd

* bias from ib
xpb ib ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=8.6 ps=8.6
xpbo vb ib vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=2.6 ps=2.6
* cascode gate two Vgs above ground
xnst vb vb nb gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=16.6 ps=16.6
xnbd nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=16.6 ps=16.6

* tail, 0.5 uA
xnt1 tail nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=16.6 ps=16.6
xnt2 tail nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=16.6 ps=16.6

* input pair, gm/ID 18 at 25 nA/um
xn1 s1 fb tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=20.6 ps=20.6
xn2 s2 vref tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=20.6 ps=20.6

* cascodes, compensation enters at s2
xc1 d vb s1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=8.6 ps=8.6
xc2 gate vb s2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=8.6 ps=8.6

* mirror load to vrect, L 2 for gm/gds 200
xp1 d d vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=4.6 ps=4.6
xp2 gate d vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=4.6 ps=4.6

* pass device, gm/ID 17 at 17 uA, W for 0.2 V dropout at 50 uA
xpass vdd gate vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=200.6 ps=200.6

* compensation, 1.5 pF into the cascode source
xcc vdd s2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* start-up hold
* A fast VRECT edge leaves hold low for about 1 us, so the pass gate sits at
* VRECT and the loop takes over only once VRECT has stopped rising.
xhold gate hold vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
xrh1 vrect h1 gnd sky130_fd_pr__res_high_po w=0.35 l=500
xrh2 h1 hold gnd sky130_fd_pr__res_high_po w=0.35 l=500
xch hold gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clear from the POR's rail discharge
* Left alone, the diode stack and the hold capacitor keep 0.4 to 0.8 V
* through the gap, and the next start-up runs faster.
xk1 nb clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk2 vb clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk3 tail clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk4 d clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk5 gate clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk6 hold clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* The compensation capacitor drags s2 below ground as VDD falls. Left
* alone, that charge leaked back over the next 20 us, into the mirror node
* (-46 mV) and VDD (+20 mV).
xk7 s1 clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xk8 s2 clr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* divider, VDD = 1.5 vref, 200 kOhm units
xrt1 vdd t1 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrt2 t1 t2 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrt3 t2 t3 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrt4 t3 t4 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrt5 t4 t5 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrt6 t5 fb gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb1 fb b1 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb2 b1 b2 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb3 b2 b3 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb4 b3 b4 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb5 b4 b5 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb6 b5 b6 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb7 b6 b7 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb8 b7 b8 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb9 b8 b9 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb10 b9 b10 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb11 b10 b11 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrb12 b11 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=200
xcff vdd fb sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* output capacitor, 4 x 25 pF
xco1 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xco2 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xco3 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xco4 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=110 l=110

* wire loads
cw1 ib gnd 3f
cw2 vb gnd 3f
cw3 nb gnd 3f
cw4 tail gnd 3f
cw5 s1 gnd 2f
cw6 s2 gnd 2f
cw7 d gnd 3f
cw8 gate gnd 8f
cw9 fb gnd 5f
cw10 hold gnd 3f
cw11 clr gnd 5f
.ends ldo
