* Backscatter modulator
.subckt modulator inp inn vrect vdd ib en gnd

* bias mirror from ib
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA a finger, gm/ID 16
xms1 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, 0.25 V headroom
xms2 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA, 0.25 V headroom
xmsr nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr nref nref gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA sink reference

* super source followers
xmf1 xp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.25 V headroom, gm/ID 14
xmf2 xn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.25 V headroom, gm/ID 14
xmk1 xp nref gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2 xn nref gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Series gate resistors here and at tg give the loop bench its break points.
xrgp xp gp gnd sky130_fd_pr__res_high_po w=1.41 l=3
xrgn xn gn gnd sky130_fd_pr__res_high_po w=1.41 l=3

* follower feedback devices
xmd1 sp gp gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 sn gn gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower loop compensation, the mirror side already has the output gate
xcxp xp gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcxn xn gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Triode pair, common centroid, with wells on mid. The series poly takes about
* two thirds of v_od, so the triode sees little of it and stays linear.
xrsp sp ap gnd sky130_fd_pr__res_high_po w=0.35 l=26.5
xmta ap tg mid mid sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtb an tg mid mid sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsn sn an gnd sky130_fd_pr__res_high_po w=0.35 l=26.5

* Replica and reference. Their currents return through mid and add equally to
* both follower branches, so they only raise the bias I_B.
xmir rt ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xmiw rw ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xmtr rt tg mid mid sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrref rw mid gnd sky130_fd_pr__res_high_po w=0.35 l=12.8

* replica amplifier
xma1 dt rt at gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22
xma2 a1 rw at gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22
xmat at nref gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 dt dt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 a1 dt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 td a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos td nref gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc a1 td sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgt td tg gnd sky130_fd_pr__res_high_po w=1.41 l=3

* replica start-up: the loop also holds with the triode gates at VDD, the triode pair off and
* mid floating to VDD, so the gates are pulled low while the modulator is disabled and the
* loop starts every pulse from the side that only settles upward
xmsp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn enb en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmst tg enb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output mirror and cascode
xmout cd gn gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k = 10
xmcas vrect en cd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* wire loads
cw1 sp gnd 3f
cw2 sn gnd 3f
cw3 xp gnd 2f
cw4 xn gnd 2f
cw5 mid gnd 3f
cw6 tg gnd 3f
cw7 rt gnd 2f
cw8 rw gnd 2f
cw9 a1 gnd 2f
cw10 cd gnd 3f
cw11 ap gnd 2f
cw12 an gnd 2f
cw13 gp gnd 2f
cw14 gn gnd 3f
cw15 td gnd 2f
cw16 dt gnd 2f
cw17 at gnd 2f
cw18 nref gnd 3f
cw19 enb gnd 2f
.ends modulator
