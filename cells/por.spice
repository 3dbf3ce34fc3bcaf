* Power-on reset and rail discharge
.subckt por vrect vdd pzp por_n gnd

* VRECT divider, tap 6/11 of VRECT, 600 kOhm units
xrv1 vrect v1 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv2 v1 v2 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv3 v2 v3 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv4 v3 v4 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv5 v4 tap gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv6 tap v6 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv7 v6 v7 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv8 v7 v8 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv9 v8 v9 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv10 v9 v10 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv11 v10 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=600

* VDD divider, 300 kOhm units: sense at 2/3, valid levels at 5/9 and 5/12
xrd1 vdd d1 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd2 d1 d2 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd3 d2 d3 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd4 d3 d4 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd5 d4 d5 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd6 d5 sense gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd7 sense d7 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd8 d7 valid gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd9 valid d9 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd10 d9 d10 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd11a d10 low gnd sky130_fd_pr__res_high_po w=0.35 l=150
xrd11b low d11 gnd sky130_fd_pr__res_high_po w=0.35 l=150
xrd12 d11 d12 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd13 d12 d13 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd14 d13 d14 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd15 d14 d15 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd16 d15 d16 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd17 d16 d17 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd18 d17 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=300

* ratio comparator, trips at VRECT = 1.222 VDD (2.2 V with VDD at 1.8 V)
* Comparing against the regulated rail keeps the release level free of
* threshold-voltage spread.
xca cd sense ctail gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=8.6 ps=8.6
xcb co tap ctail gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=8.6 ps=8.6
xcpa cd cd vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=2.6 ps=2.6
xcpb co cd vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=2.6 ps=2.6
xrt1 ctail rt gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrt2 rt gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* shift to the VDD domain, high when VRECT is above the trip level
xlp above co vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xln above co gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6

* VDD valid detector, about 1.4 V, in the VRECT domain so that it holds
* por_n low while VDD is too low to run logic
xvn validb valid gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
* pull-up gated by VDD, strong while VDD is low
xvp validb vdd vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.44 ps=1.44
* VDD low detector, about 1.45 V, from VDD alone so that it asserts at the
* same level on a falling rail
xlon lowb low gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop1 lp1 gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop2 lp2 gnd lp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop3 lowb gnd lp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok = nor(validb, lowb); ok rises slowly, so the ratio comparator settles
* before the latch can set
xvip okp validb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.44 ps=1.44
xvip2 ok lowb okp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcok ok gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvin ok validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xvin2 ok lowb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkill por_n validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6

* reset-dominant latch, qb = not(ok and (above or q))
xln1 qb ok x gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 x above gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 x por_n gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 qb ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 y above vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 qb por_n y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon por_n qb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop por_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF on each latch node to hold the state while VRECT dips below the trip
* level. Without them the latch flipped within one time step of the channel's
* transient (device bypass on), with no input moving.
xhq qb gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhp por_n gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* hold supply, charged from pzp through the source junction
xhd pzp hold hold hold sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
xch hold gnd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* runs down with about 8 us
xrh1 hold h1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrh2 h1 h2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrh3 h2 h3 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrh4 h3 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* carrier detector, refreshed by every pzp peak, about 0.7 us decay
xcdd pzp carrier carrier carrier sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xcc carrier gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrc1 carrier c1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrc2 c1 c2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrc3 c2 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* discharge window, about 1.5 us decay
xwd pzp window window window sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xcw window gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrw1 window w1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrw2 w1 w2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrw3 w2 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1000

* discharge gate, on while carrier is below half the hold level and window
* is still above it
* Both nodes start from the hold level and are compared against it, so the
* window opens about 0.5 us and closes about 1.9 us after the last pzp peak
* whatever the carrier amplitude. It has closed before a pulse that follows
* a gap of 2.5 us or more, so the discharge never loads a charge-up.
xwp windowb window hold hold sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xwn windowb window gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdp1 dp carrier hold hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdp2 dgate windowb dp hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdn1 dgate carrier gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdn2 dgate windowb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* discharge devices for the store and the LDO output
xdr vrect dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=40.6 ps=40.6
xdd vdd dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=40.6 ps=40.6

* clear the latch with the rail
* Without these, por_n and ok keep about 0.5 V on their junctions once VDD is
* gone, and the latch wakes up set on the next pulse.
xclr1 por_n dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xclr2 ok dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* wire loads
cw1 tap gnd 5f
cw2 sense gnd 5f
cw3 valid gnd 3f
cw4 cd gnd 3f
cw5 co gnd 3f
cw6 ctail gnd 3f
cw7 above gnd 3f
cw8 validb gnd 2f
cw9 ok gnd 2f
cw20 lowb gnd 2f
cw21 okp gnd 1f
cw22 lp1 gnd 1f
cw23 lp2 gnd 1f
cw10 qb gnd 2f
cw11 x gnd 1f
cw12 y gnd 1f
cw13 hold gnd 5f
cw14 carrier gnd 3f
cw15 dgate gnd 5f
cw17 window gnd 3f
cw18 windowb gnd 2f
cw19 dp gnd 1f
cw16 por_n gnd 5f
.ends por
