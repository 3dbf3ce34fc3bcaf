* Backscatter modulator
.subckt modulator inp inn vrect vdd ib en gnd

* bias mirror from ib
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA a finger, gm/ID 16
xms1 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA: follower, replica share and I_B
xms2 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA: follower, replica share and I_B
xmsr nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnra nref nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 0.25 uA units, as every sink on nref
xmnrb nref nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq nq ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.35 uA for the replica and reference
xmq1 nq nq nq1 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica sink reference, built as the sinks
xmq2 nq1 nq nq2 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3 nq2 nq nq3 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq4 nq3 nq gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* super source followers
xmf1 xp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for 0.25 V headroom, 12 um2 for offset
xmf2 xn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for 0.25 V headroom, 12 um2 for offset
xmk1 xp nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA follower bias
xmk2 xn nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA follower bias

* Series gate resistors here and at tg give the loop bench its break points.
xrgp xp gp gnd sky130_fd_pr__res_high_po w=1.41 l=3
xrgn xn gn gnd sky130_fd_pr__res_high_po w=1.41 l=3

* follower feedback devices, each the reference unit of a 1:10 mirror row
xmd1 sp gp gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, gm/ID 6, for the mirror ratio
xmd2 sn gn gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, gm/ID 6, for the mirror ratio

* follower loop compensation, the mirror side already has the output gates
xcxp xp gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcxn xn gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* The long res_high_po resistors are drawn as straight segments in series, one
* device each, because a bent resistor extracts longer than it simulates. Each
* segment is shortened so that the added heads keep the total at the value of
* the single device: 43 um as 2 x 20.945, 400 as 16 x 24.095, 200 as 8 x 24.155.

* Triode pair, common centroid, with wells on mid. The series poly takes about
* half of v_od. The pair is lvt like the followers, so mid minus its threshold
* hardly moves over corners and tg stays between 0.25 and 0.46 V.
xrsp1 sp sp1 gnd sky130_fd_pr__res_high_po w=0.69 l=20.945
xrsp2 sp1 ap gnd sky130_fd_pr__res_high_po w=0.69 l=20.945
xmta ap tg mid mid sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 1.5 for 0.4 to 0.7 V of overdrive
xmtb an tg mid mid sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrsn1 sn sn1 gnd sky130_fd_pr__res_high_po w=0.69 l=20.945
xrsn2 sn1 an gnd sky130_fd_pr__res_high_po w=0.69 l=20.945

* Replica, seven triode units in series, each as two pair devices, and its
* reference. Both sink about 0.35 uA from mid, so 124 to 151 mV lies across
* each, a hundred times the amplifier's offset.
xmr1 r1 tg mid mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pair devices long, so seven make fourteen
xmr2 r2 tg r1 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr3 r3 tg r2 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr4 r4 tg r3 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5 r5 tg r4 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr6 r6 tg r5 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr7 rt tg r6 mid sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrref1 mid rr1 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref2 rr1 rr2 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref3 rr2 rr3 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref4 rr3 rr4 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref5 rr4 rr5 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref6 rr5 rr6 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref7 rr6 rr7 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref8 rr7 rr8 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref9 rr8 rr9 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref10 rr9 rr10 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref11 rr10 rr11 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref12 rr11 rr12 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref13 rr12 rr13 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref14 rr13 rr14 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref15 rr14 rr15 gnd sky130_fd_pr__res_high_po w=0.35 l=24.095
xrref16 rr15 rw gnd sky130_fd_pr__res_high_po w=0.35 l=24.095

* Replica and reference sinks, four long devices in series each (160 um2,
* gm/ID about 3), so that their current ratio holds within about 0.15%.
xmrt1 rt nq rt1 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt2 rt1 nq rt2 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt3 rt2 nq rt3 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt4 rt3 nq gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrw1 rw nq rw1 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrw2 rw1 nq rw2 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrw3 rw2 nq rw3 gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrw4 rw3 nq gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica amplifier, first stage
xma1 dt rw at gnd sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 360 um2, gm/ID 27
xma2 a1 rt at gnd sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 360 um2, gm/ID 27
xmat at nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, sets the loop's gain-bandwidth with xcc
xml1a dt dt l1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ three in series, low gm/ID against the pair
xml1b l1 dt l2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml1c l2 dt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml2a a1 dt m1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml2b m1 dt m2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml2c m2 dt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58

* second stage
xmg td a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.3 l=20 ad=2.7 as=2.7 pd=19.18 ps=19.18 $ W/L eight times the loads' at eight times their current, so a1 sits near dt
xmosa td nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, so that the right-half-plane zero sits far above the crossover
xmosb td nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmosc td nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmosd td nref gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc cz td sky130_fd_pr__cap_mim_m3_1 w=41 l=41 $ 3.4 pF: crossover 77 to 128 kHz, below the replica input pole, for 6 us settling after the enable
* about 800 kOhm in 32 segments, zero in the left half plane near the crossover
xrz1 a1 rz1 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz2 rz1 rz2 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz3 rz2 rz3 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz4 rz3 rz4 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz5 rz4 rz5 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz6 rz5 rz6 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz7 rz6 rz7 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz8 rz7 rz8 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz9 rz8 rz9 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz10 rz9 rz10 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz11 rz10 rz11 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz12 rz11 rz12 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz13 rz12 rz13 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz14 rz13 rz14 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz15 rz14 rz15 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz16 rz15 rz16 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz17 rz16 rz17 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz18 rz17 rz18 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz19 rz18 rz19 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz20 rz19 rz20 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz21 rz20 rz21 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz22 rz21 rz22 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz23 rz22 rz23 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz24 rz23 rz24 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz25 rz24 rz25 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz26 rz25 rz26 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz27 rz26 rz27 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz28 rz27 rz28 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz29 rz28 rz29 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz30 rz29 rz30 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz31 rz30 rz31 gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrz32 rz31 cz gnd sky130_fd_pr__res_high_po w=0.35 l=24.155
xrgt td tg gnd sky130_fd_pr__res_high_po w=1.41 l=3

* While disabled, the triode gates are held low and the first stage is shorted
* to its own diode, so a1 waits at its working level. The loop then starts
* with the triode pair conducting and the Miller capacitor near its final
* charge, and tg rises without overshoot.
xmsp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn enb en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmst tg enb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsa a1 enb dt gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output mirror, ten fingers of xmd2, and cascode
xmo cd gn gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=8 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten fingers of xmd2, 0.5% sigma on k
xmcas vrect en cd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

.ends modulator
