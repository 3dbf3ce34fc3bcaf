* Power-on reset and rail discharge
.subckt por vrect vdd pzp por_n gnd

* VRECT divider, 600 kOhm units
* Units are kept short because the poly's own capacitance makes the divider a
* slow RC line: the taps must follow the rails within about 0.1 us.
xrv1 vrect v1 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv2 v1 v2 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv3 v2 v3 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv4 v3 v4 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv5 v4 v5 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv6 v5 v6 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv7 v6 v7 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv8 v7 v8 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv9 v8 v9 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv10 v9 v10 gnd sky130_fd_pr__res_high_po w=0.35 l=600
xrv11 v10 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=600

* VDD divider, 300 kOhm units: reference at 2/9, valid levels at 5/9 and 7/18
xrd1 vdd d1 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd2 d1 d2 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd3 d2 d3 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd4 d3 d4 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd5 d4 d5 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd6 d5 d6 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd7 d6 d7 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd8 d7 valid gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd9 valid d9 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd10 d9 d10 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd11 d10 low gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd12 low d12 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd13 d12 d13 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd14 d13 ref gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd15 ref d15 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd16 d15 d16 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd17 d16 d17 gnd sky130_fd_pr__res_high_po w=0.35 l=300
xrd18 d17 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=300

* sampled VRECT: the tap at 2/11 is taken while pzp is high and held from
* the end of the pzp conduction window to the next cycle
xsh v9 pzp taps gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcs taps gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ratio comparator, sampled VRECT against 2/9 of VDD: qo falls at VRECT above
* 1.222 VDD (2.2 V with VDD at 1.8 V)
* Comparing against the regulated rail keeps the release level free of
* threshold-voltage spread. It runs only while por_n is low.
xqs qs por_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrq1 qs qr gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xrq2 qr qtail gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xq1 qd ref qtail qtail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 qo taps qtail qtail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3 qd qd gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 qo qd gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* park qo low while the comparator is off, so no gate it feeds is left at
* mid-rail drawing current
xqp qo por_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabp above qo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xabn above qo gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDD valid detector, about 1.4 V, in the VRECT domain so that it holds
* por_n low while VDD is too low to run logic
xvn validb valid gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=4.6 ps=4.6
* pull-up gated by VDD, strong while VDD is low
xvp validb vdd vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=1.44 ps=1.44
* VDD low detector, about 1.45 V, from VDD alone so that it asserts at the
* same level on a falling rail
* The pull-up stack is L 80 in all to keep its static current near 0.1 uA.
xlon lowb low gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop1 lp1 gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop2 lp2 gnd lp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop3 lp3 gnd lp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop4 lowb gnd lp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok = nor(validb, lowb)
xokp1 okp validb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xokp2 ok lowb okp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xokn1 ok validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xokn2 ok lowb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkill por_n validb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6

* ready follows ok after about 1 us
* VDD lags VRECT while the LDO starts, so the ratio reads high for a few
* cycles after VDD is valid. ready keeps the flip-flop from arming on it.
xrbp okb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn okb ok gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 rd1 okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 rd2 okb rd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp3 rdy okb rd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn rdy okb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcrdy rdy gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrip readyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin readyb rdy gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arming flip-flop, set = above and ready, taken at the fall of pzpb
* It is clocked as pzp rises, before the sample switch closes again, so the
* comparator has decided on a held input and the arm state never changes
* during a transfer.
xd1p dn1 qo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p dset readyb dn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n dset qo gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n dset readyb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa1n m pzpb dset gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa1p m dl1 dset vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi1n mb m gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi2n mf mb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa2n m dl1 mf gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa2p m pzpb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa3n sl dl1 mb gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa3p sl pzpb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi3p arm sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi3n arm sl gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi4p sf arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi4n sf arm gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa4n sl pzpb sf gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa4p sl dl1 sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disarm = nand(arm, ok) holds the enable empty
xap1 disarm arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap2 disarm ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan1 disarm arm an gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan2 an ok gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* carrier phase: pzpb high while pzp is near ground (the pzn half of the cycle)
* The phase logic stops once por_n is high, to save its switching current.
xpip pz1 pzp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpig pzpb por_n pz1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpin pzpb pzp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xpis pzpb por_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl1p dl1 pzpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl1n dl1 pzpb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl2p pzpd dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl2n pzpd dl1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* non-overlapping phases from pzpb and its delayed copy
* Transfer runs only while both are high and por_n is low; precharge only
* while both are low.
xtp1 trb pzpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 trb pzpd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp3 trb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn1 trb pzpb t1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn2 t1 pzpd t2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn3 t2 qb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip tr trb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin tr trb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr1 pre pzpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2 pre pzpd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr3 pre pzpb p1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr4 p1 pzpd gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpri1 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpri2 preb pre gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* packet counter: each transfer moves the charge of cpk, precharged to VDD,
* onto cen. With cpk/cen at 0.64 the enable climbs to 0.39, 0.63 and 0.77 VDD,
* so the inverter at about VDD/2 fires on the second packet.
xpre packet preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtra enable tr packet gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpk packet gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcen enable gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrst enable disarm gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhip hitb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin hitb enable gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The slow pull-up and cap on hit delay the release by about 0.18 cycle, so
* that por_n rises near mid-cycle, between two rising edges of clk.
xhop hit hitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhon hit hitb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchit hit gnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reset-dominant latch, qb = not(ok and (hit or q))
xln1 qb ok x gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 x hit gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 x por_n gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 qb ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 y hit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 qb por_n y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon por_n qb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop por_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* whatever the carrier amplitude.
xwp windowb window hold hold sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xwn windowb window gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdp1 dp carrier hold hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdp2 dgate windowb dp hold sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
xdn1 dgate carrier gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xdn2 dgate windowb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* discharge devices for the store and the LDO output
xdr vrect dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=40.6 ps=40.6
xdd vdd dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=40.6 ps=40.6

* piezo common mode
* The falling rails kick both piezo terminals about 0.4 V below ground, and
* the floating piezo keeps most of it through the gap, which changes the
* first cycles of the next charge-up. pzp is tied to ground during the
* discharge, and pzn follows through the piezo.
xdpz pzp dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* clear every logic and comparator node with the rails
* Once VDD is gone nothing drives these nodes, and they keep up to 0.5 V on
* their junctions or are kicked below ground by the falling rails.
xcl1 por_n dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl2 qb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl3 x dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl4 y dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl5 ok dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl6 okp dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl7 validb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl8 lowb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl9 lp1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl10 lp2 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl30 lp3 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl31 pz1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl11 above dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl12 qo dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl13 qd dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl14 disarm dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl15 an dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl16 enable dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl17 packet dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl18 hitb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl19 hit dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl20 pzpb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl21 dl1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl22 pzpd dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl23 trb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl24 tr dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl25 pre dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl26 preb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl27 t1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl28 t2 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl29 p1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

xcl40 taps dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl41 qtail dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl42 qs dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl43 qr dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl44 dset dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl45 dn1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl47 m dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl48 mb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl49 mf dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl50 sl dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl51 arm dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl52 sf dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

xcl60 okb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl61 rd1 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl62 rd2 dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl63 rdy dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xcl64 readyb dgate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* wire loads
cw1 v9 gnd 3f
cw2 ref gnd 3f
cw3 valid gnd 3f
cw4 qd gnd 2f
cw5 qo gnd 2f
cw6 qtail gnd 2f
cw38 taps gnd 2f
cw39 dset gnd 1f
cw40 m gnd 1f
cw41 mb gnd 1f
cw42 mf gnd 1f
cw43 sl gnd 1f
cw44 arm gnd 2f
cw45 sf gnd 1f
cw48 okb gnd 1f
cw49 rdy gnd 2f
cw50 readyb gnd 1f
cw7 above gnd 3f
cw8 validb gnd 2f
cw9 ok gnd 2f
cw20 lowb gnd 2f
cw21 okp gnd 1f
cw22 lp1 gnd 1f
cw23 lp2 gnd 1f
cw36 lp3 gnd 1f
cw37 pz1 gnd 1f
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
cw24 disarm gnd 2f
cw25 pzpb gnd 3f
cw26 dl1 gnd 1f
cw27 pzpd gnd 2f
cw28 trb gnd 1f
cw29 tr gnd 2f
cw30 pre gnd 1f
cw31 preb gnd 2f
cw32 packet gnd 2f
cw33 enable gnd 2f
cw34 hitb gnd 1f
cw35 hit gnd 2f
.ends por
