* Chopped capacitive-feedback OTA
.subckt ota inp inn outp outn vdd ib phi1 phi2 gnd

* input and feedback capacitors
* 3.22 pF against 0.249 pF, a gain of 13: the drawn comparator's reverse turn-off
* lowers the rectifier's output resistance at 4.5 V peak, and the gain of 11 left
* the envelope gain under 17 dB at the slow corner
xcin1 inp gp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin2 inn gn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcf1 outn fa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 outp fb sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Series resistors here and at the tail gate give the loop bench its break points.
xrfa fa gp gnd sky130_fd_pr__res_high_po w=1.41 l=3
xrfb fb gn gnd sky130_fd_pr__res_high_po w=1.41 l=3

* output load for the common-mode loop
xclp outp gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcln outn gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias mirror from ib
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA diode, 0.5 uA a finger
xmt ts ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 uA tail
xmca ca ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA cmfb tail
xmcb cb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA cmfb tail

* current-reuse input pair
xmp1 outn gp ts ts sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 15, lvt for headroom
xmp2 outp gn ts ts sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 15, lvt for headroom
xmn1 outn gp tn gnd sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 20, L 2 for gm/gds 170
xmn2 outp gn tn gnd sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 20, L 2 for gm/gds 170
xmnt tn cmg gnd gnd sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ x16 of the cmfb diode

* common-mode reference at vdd/2
xmr1 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 gnd gnd vref vref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr vref gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode feedback
xmc1 dump outp ca ca sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 cmc vref ca ca sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 dump outn cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 cmc vref cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd cmc cmc gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdd dump dump gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgc cmc cmg gnd sky130_fd_pr__res_high_po w=1.41 l=3

* phase inverters
xi1p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n phi1b phi1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n phi2b phi2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback reset
xs2n1 outn phi2 gp gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p1 outn phi2b gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n2 outp phi2 gn gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p2 outp phi2b gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input precharge
xs1n1 vref phi1 gp gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p1 vref phi1b gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n2 vref phi1 gn gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p2 vref phi1b gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gated divider, in parallel with the weak reference so that both plates of the
* precharge switches sit at vdd/2 while it is off.
xsvt vtop phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv1 vtop vref gnd sky130_fd_pr__res_high_po w=1.41 l=60
xrv2 vref vbot gnd sky130_fd_pr__res_high_po w=1.41 l=60
xsvb vbot phi1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 gp gnd 5f
cw2 gn gnd 5f
cw3 outp gnd 5f
cw4 outn gnd 5f
cw5 ts gnd 3f
cw6 tn gnd 3f
cw7 cmc gnd 2f
cw8 vref gnd 2f
cw9 fa gnd 2f
cw10 fb gnd 2f
cw11 cmg gnd 2f
.ends ota
