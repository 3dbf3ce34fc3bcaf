* Power-on reset and rail discharge
.subckt por vrect vdd pzp pzn por_n clear gnd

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
* the release low while VDD is too low to run logic
xvn validb valid gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
* pull-up gated by VDD, strong while VDD is low
xvp validb vdd vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.44 ps=1.44
* VDD low detector, about 1.45 V, from VDD alone so that it asserts at the
* same level on a falling rail
xlon lowb low gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop1 lp1 gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop2 lp2 gnd lp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop3 lowb gnd lp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok = nor(validb, lowb), charged only while pzn is high
* While VDD is low, xvin2 holds ok down against the weak charging path.
* ok rises slowly, so the ratio comparator settles before the latch can set.
* The packets put the latch decision in the pzn half cycle, clear of the
* pzp window that samples rel below.
xnzn nzb pzn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xnzp nzb pzn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=1.44 ps=1.44
* L 8 keeps the mean ramp of the former continuous charge at 40 % duty
xvip okq validb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.25 as=0.25 pd=1.44 ps=1.44
xvip3 ok nzb okq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* okq carries a capacitor so that its clear device cannot kick it below
* ground at the window's end, about 50 mV on the bare node
xcokq okq gnd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcok ok gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvin ok validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xvin2 ok lowb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkill rel validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6

* reset-dominant latch, qb = not(ok and (above or rel))
xln1 qb ok x gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 x above gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 x rel gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 qb ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 y above vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 qb rel y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn rel qb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp rel qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* carrier-timed release, rel sampled while pzp is high and passed on
* while pzn is high
* por_n therefore rises on the pzn edge, about half a cycle from the clk edge
* that captures it, wherever in the cycle the latch sets. A falling rel
* clears both stages at once, so the assert is not delayed.
xap1 ab rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keepers as strong as the set stacks, so that pzp or pzn must rise well
* above the NMOS threshold to set a stage
* With weak keepers the second stage passed the moment the first had set, at
* the start of the pzp window, and por_n rose at the pzp edge (second pulse
* after a 20 us gap, when the floating piezo's common mode has moved).
xap2 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan1 ab pzp sa gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xan2 ab a sa gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan3 sa rel gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xain a ab gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaip a ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

xbp1 bb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 bb por_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn1 bb pzn sb gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xbn2 bb por_n sb gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn3 sb a gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, sized as the latch's own inverter
xon por_n bb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop por_n bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF on each node of the latch and the two stages, so that a stage holds
* its state while VRECT dips below the trip level and while pzp and pzn couple
* into the set stacks. Without them the level-timed latch flipped within one
* time step of the channel's transient (device bypass on), with no input moving.
xhq qb gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhr rel gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhab ab gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xha a gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhbb bb gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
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
* at tt whatever the carrier amplitude. At the slow corner and 0 C the gate
* rises only 1.5 to 2 us after the last peak and is still near 1 V 4 us after
* it, so a pulse after a 3 us gap starts while the discharge is on.
xwp windowb window hold hold sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xwn windowb window gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdp1 dp carrier hold hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdp2 dgate windowb dp hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdn1 dgate carrier gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdn2 dgate windowb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* discharge devices for the store and the LDO output
* Native devices, because the gate reaches only about 0.9 V at the slow corner and
* 0 C, where a 20 um nfet_g5v0d10v5 carried 24 uA and left VRECT near 1.1 V after a
* 20 us gap. W 5 L 0.9 carries about 0.2 mA there and leaks about 1 uA at fast, 70 C.
xdr vrect dgate gnd gnd sky130_fd_pr__nfet_05v0_nvt w=5 l=0.9 ad=3 as=3 pd=11.2 ps=11.2
xdd vdd dgate gnd gnd sky130_fd_pr__nfet_05v0_nvt w=5 l=0.9 ad=3 as=3 pd=11.2 ps=11.2

* clear the logic with the rail
* Every node that times the release must be near 0 V at the next arrival.
* Without these, the latch, enable, comparator and sampling nodes keep 0.2 to
* 0.5 V of either sign on their junctions once the rails are gone, and the
* next pulse releases earlier.
* The clear line follows dgate through 1 MOhm, about 30 ns with its gates.
* With the fast dgate edge, the channel charge of the clear devices left
* their small nodes about 60 mV below ground.
xrcl dgate clear gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xclr1 rel clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xclr2 ok clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xclr3 qb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr5 above clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr6 co clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr7 cd clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr8 validb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr9 ab clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr10 a clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr11 bb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr12 por_n clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr13 lowb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr14 okq clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr15 nzb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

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
cw31 okq gnd 1f
cw32 nzb gnd 2f
cw22 lp1 gnd 1f
cw23 lp2 gnd 1f
cw10 qb gnd 2f
cw11 x gnd 1f
cw12 y gnd 1f
cw13 hold gnd 5f
cw14 carrier gnd 3f
cw15 dgate gnd 5f
cw30 clear gnd 5f
cw17 window gnd 3f
cw18 windowb gnd 2f
cw19 dp gnd 1f
cw16 por_n gnd 5f
cw24 rel gnd 3f
cw25 ab gnd 2f
cw26 a gnd 2f
cw27 sa gnd 1f
cw28 bb gnd 2f
cw29 sb gnd 1f
.ends por
