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

* ok = nor(validb, lowb), sampled and counted over three carrier cycles
* ok rises three cycles after VDD is first sampled valid, so the ratio
* comparator settles before the latch can set, and it rises in a pzn half
* cycle, clear of the pzp window that samples rel below.
* Counting whole cycles leaves no analog level to decide the release cycle.
* The enable that this replaces charged a capacitor in packets, one in each
* pzn half cycle, and the latch set where it crossed about 0.4 VDD: at tt and
* 3.2 V peak the third plateau stood within 6 mV of that threshold, and a
* second pulse after a 20 us gap released a cycle early (restart bench with a
* 20 us gap). Whole packets by charge sharing still put a plateau within 5 mV
* of the threshold at tt, because the plateaus moved by about 7% from corner
* to corner (restart bench, tt, slow and fast).
xnzn nzb pzn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xnzp nzb pzn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=1.44 ps=1.44
xnz1 nz nzb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnz2 nz nzb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the same from pzp, for the stages that pass while pzp is high
* pzp and pzn are never high together: one terminal is held near ground while
* the other swings, so stages clocked by the two never pass at once. With every
* stage on nz and nzb, an odd stage opened while the even one before it was
* still shutting, in the inverter delay between nzb and nz, and a rising
* sample raced through two stages at one edge in some pulses and not in others
* (the enable rose a cycle apart in two pulses whose every analog node had been
* forced to the same state; restart bench, fast, 3.2 V).
xpzn1 pb pzp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpzp1 pb pzp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=1.44 ps=1.44
xpb1 p pb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 p pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* VDD valid, sampled as pzp falls
* validq = nor(validb, lowb) in the VDD domain; the gate passes it while pzp
* is high and the weak feedback inverter regenerates vl once the gate has
* shut, so a level caught mid-rail resolves within the half cycle.
* W 1 pull-ups, so that the feedback cannot hold vl at mid-rail: with W 0.42
* and feedback at L 4, vl sat near 0.6 V for twelve cycles (slow, 4.5 V).
xsv1 vq1 validb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xsv1b validq lowb vq1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xsv2 validq validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsv2b validq lowb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsv3 vl p validq gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xsv4 vl pb validq vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xsv5 vlb vl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsv6 vlb vl gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* L 20, so that the pass gate overrides it while it is open
xsv7 vl vlb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2 ps=2
xsv8 vl vlb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2 ps=2
* seven-stage dynamic shift register, one stage a half cycle: a pass gate and
* an inverter, the value held on the inverter's gate while the pass gate is
* shut (half a cycle, 0.28 us); odd stages pass while pzn is high, even
* stages while pzp is high
xc1n sr1 nz vlb gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p sr1 nzb vlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n q1 sr1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p q1 sr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n sr2 p q1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p sr2 pb q1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n q2 sr2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p q2 sr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc3n sr3 nz q2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3p sr3 nzb q2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n q3 sr3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p q3 sr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc4n sr4 p q3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc4p sr4 pb q3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4n q4 sr4 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p q4 sr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc5n sr5 nz q4 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc5p sr5 nzb q4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n q5 sr5 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p q5 sr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc6n sr6 p q5 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc6p sr6 pb q5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6n q6 sr6 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6p q6 sr6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc7n sr7 nz q6 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc7p sr7 nzb q6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* held in the invalid state while the sampled valid is low, so that the count
* starts from the first valid sample; without the reset the stages kept what
* they caught while VDD rose, and ok rose with the first valid sample
* (restart bench, tt, 3.2 V)
xr1 sr1 vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 sr2 vlb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 sr3 vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 sr4 vlb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr5 sr5 vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr6 sr6 vlb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr7 sr7 vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ok = nor(sr7, vlb): valid three cycles ago and valid now, so that an invalid
* sample drops ok at once; it rises at a pzn edge
xok1 okp sr7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok2 ok vlb okp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok3 ok sr7 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok4 ok vlb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* validb carries a capacitor so that the hold's fall, coupled through the
* discharge gate's input device, cannot kick it below ground (80 mV bare)
xcvb validb gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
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
* The nodes that are high in reset take theirs to VDD, so that they rise with
* VDD at start-up. With all of them to ground, qb stayed near ground while VDD
* rose through 1 V, rel followed VDD through its inverter to 1.19 V, and the
* sampling stage set for a quarter cycle before the latch caught up (restart
* bench, slow NMOS with fast PMOS, 0 C).
xhq qb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhr rel gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhab ab vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xha a gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhbb bb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhp por_n gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* hold supply for the discharge logic, from VRECT through a native diode
* A native device drops about 0.5 V at the slow corner and 0 C, where the
* former pzp junction dropped 0.85 V and left the hold at 1.4 V. The hold has
* no bleed, and it is emptied at the end of each discharge (xhk below).
xhn vrect vrect hold gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xch hold gnd sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* carrier and window detectors, refreshed by the peaks of pzp and pzn alike
* Natives keep both about 0.5 V under the peak at the slow corner. Each half
* cycle refreshes them, so the carrier can decay fast.
xcdp pzp pzp carrier gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xcdn pzn pzn carrier gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xcc carrier gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrc1 carrier c1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrc2 c1 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1000
* about 2.6 us, its bleed current ending in a native diode
xwdp pzp pzp window gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xwdn pzn pzn window gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xcw window gnd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrw1 window w1 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrw2 w1 w2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrw3 w2 wb gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xwb wb wb gnd gnd sky130_fd_pr__nfet_05v0_nvt w=0.84 l=2 ad=0.5 as=0.5 pd=2.84 ps=2.84

* carrier against a third of window, native pair on half the window current
* The tail follows the window, so the pair keeps its speed at small levels and
* draws nothing once the window is gone.
xwt wt wb gnd gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
xma ma carrier wt gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xmb busy w2 wt gnd sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpa ma ma hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
xpb busy ma hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
xip idle busy hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xin idle busy gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* arrival, sensed from pzp - pzn, which the clamped store cannot remove
* Either half cycle pulls idle to the low terminal, so a pulse ends the
* discharge within half a cycle of its arrival.
xsp idle pzp pzn gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xsn idle pzn pzp gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xbp stop idle hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xbn stop idle gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* end of the discharge: empty rises about 0.3 us after VRECT has fallen under
* a threshold, and is held low while VRECT and VDD are both up
xep e1 vrect hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xre1 e1 e2 gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xre2 e2 empty gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xce empty gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xen1 empty vrect e3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xen2 e3 vdd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
* the arrival ends the discharge's end state, as it ends idle
* empty and pclr keep about 1.07 V through a gap, because their pull-downs
* need VRECT and VDD up, and pclr then held the hold and the window at ground
* through the first cycles of the next pulse, where a pulse from 0 V charges
* them; VDD ran ahead of the first pulse's and the second pulse released a
* cycle early (restart bench, slow, 4.5 V, shortest gap). Either half cycle of
* a carrier now pulls both to the low terminal.
xea1 empty pzp pzn gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xea2 empty pzn pzp gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xpa1 pclr pzp pzn gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xpa2 pclr pzn pzp gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* discharge gate, nor(stop, empty, validb) from the hold
* validb keeps it shut through the start-up, until VDD is valid.
* validb drives only small devices at the top of the stack, so that neither
* the fall of dgate nor the decay of the hold couples much into it
xdp1 dp1 validb hold hold sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xdp2 dp2 empty dp1 hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdp3 dgate stop dp2 hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdn1 dgate stop gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdn2 dgate empty gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdn3 dgate validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* holds dgate at 0 V once the hold has leaked away, a native that conducts
* at zero gate voltage, a few nA at the slow corner
xkeep dgate gnd gnd gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2

* discharge devices for the store and the LDO output
* 5 V devices leak under 1 nA at the fast corner and 70 C, where the former
* natives leaked 1 uA with their gate at 0 V. With the gate at the hold, 1.5 V
* at the slow corner and 3.2 V peak, W 20 empties the store in about 0.35 us.
xdr vrect dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xdd vdd dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* clear the logic with the rail
* Every node that times the release must be near 0 V at the next arrival.
* Without these, the latch, enable, comparator and sampling nodes keep 0.2 to
* 0.5 V of either sign on their junctions once the rails are gone, and the
* next pulse releases earlier.
* The clear line rises through a native diode and falls through 1 MOhm with
* about 0.25 us. A 30 ns fall left the compare, valid and low nodes 30 to
* 48 mV below ground (slow corner, 4.5 V).
xcln dgate dgate clear gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xrcl dgate clear gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xccl clear gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* held at 0 V while the carrier is present, and pulled down at an arrival
xcls clear stop gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* hold both piezo terminals at ground with the logic
* The falling rails kick both terminals below ground, and the floating piezo
* kept its common mode through the gap. Once the clear line had fallen, the
* comparators' gates followed it through the pass devices' overlap, to 50 mV
* below ground at the next arrival (restart bench, tt, 4.5 V).
xpzc1 pzp clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpzc2 pzn clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
* clear por_n last, once the clear line has fallen, so that its assert marks
* the end of the whole discharge
xqp pclr clear empty empty sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
xqn pclr clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* empty the hold and the window at the same time, so that the next pulse
* charges them from 0 V like a pulse after a long gap
* A hold left at 2 V took 28 mV less from the store than one charged from 0 V,
* and the release moved by one cycle (slow corner, 4.5 V, 2 us gap). empty
* lags the hold by about 0.3 us, which keeps pclr up while the hold drains.
xhk hold pclr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xwk window pclr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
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
xclr12 por_n pclr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr13 lowb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr15 nzb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr22 pb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* the low detector's stack nodes, which otherwise leak back into lowb
xclr16 lp1 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr17 lp2 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* the shift register and the enable gate
xclrs1 sr1 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs2 sr2 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs3 sr3 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs4 sr4 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs5 sr5 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs6 sr6 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs7 sr7 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclrs8 okp clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* the sampled valid
xclr18 validq clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr21 vq1 clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr19 vl clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xclr20 vlb clear gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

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
cw32 nzb gnd 2f
cw40 validq gnd 1f
cw43 vq1 gnd 1f
cws1 sr1 gnd 1f
cws2 sr2 gnd 1f
cws3 sr3 gnd 1f
cws4 sr4 gnd 1f
cws5 sr5 gnd 1f
cws6 sr6 gnd 1f
cws7 sr7 gnd 1f
cws8 okp gnd 1f
cws9 nz gnd 2f
cws10 pb gnd 2f
cws11 p gnd 2f
cw41 vl gnd 1f
cw42 vlb gnd 1f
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
cw18 busy gnd 2f
cw33 idle gnd 3f
cw34 empty gnd 2f
cw35 stop gnd 2f
cw36 ma gnd 1f
cw37 wt gnd 1f
cw19 dp1 gnd 1f
cw38 dp2 gnd 1f
cw39 pclr gnd 1f
cw16 por_n gnd 5f
cw24 rel gnd 3f
cw25 ab gnd 2f
cw26 a gnd 2f
cw27 sa gnd 1f
cw28 bb gnd 2f
cw29 sb gnd 1f
.ends por
