* Input chopper switches
.subckt chopper inp inn outp outn chopa chopb zero gnd

* straight path
xa1 inp chopa outp gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 kOhm, 4% of the source
xa2 inn chopa outn gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 kOhm, 4% of the source

* crossed path
xb1 inp chopb outn gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 inn chopb outp gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* zero during reset
xz1 outp zero gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz2 outn zero gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw1 outp gnd 3f
cw2 outn gnd 3f
.ends chopper
