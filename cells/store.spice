* Rectifier store capacitor
.subckt store vrect gnd

* 72 units of 30 x 30 um, 130.9 pF
* Sized so the 55.6 kHz modulation is carried by the piezo, not the store: 1/(2 pi 60 kHz 130 pF) is 20 kOhm, five times R_s
xc1 vrect gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=72

* estimated wire loads
cw1 vrect gnd 40f
.ends store
