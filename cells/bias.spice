* Bias current mirrors
.subckt bias ibias vrect vdd por_n ib_cmp1 ib_cmp2 ib_ldo ib_ota ib_mod gnd

* reference diode, L 4 for matching and gm/gds 1400
xnd ibias ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6

* outputs to the VRECT domain
xncmp1 ib_cmp1 ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6
xncmp2 ib_cmp2 ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6
xnldo ib_ldo ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6

* outputs to the VDD domain
xnota ota_d ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6
xnmod mod_d ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=8.6 ps=8.6

* gate the VDD-domain outputs while in reset
xsota ib_ota por_n ota_d gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmod ib_mod por_n mod_d gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw1 ibias gnd 10f
cw2 ota_d gnd 2f
cw3 mod_d gnd 2f
.ends bias
