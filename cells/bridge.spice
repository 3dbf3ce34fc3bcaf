* Active rectifier bridge
.subckt bridge pzp pzn vrect gatep gaten gnd

* cross-coupled pair to ground
* W 100 at L 0.5: the ground half's drop adds to the piezo peak with the pass drop, and
* together they must stay well under 5% of the 4 kOhm source
xmn1 pzp pzn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2
xmn2 pzn pzp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2

* pass devices, wells on vrect
* W 100 at L 0.5: about 100 Ohm at 2.3 V gate drive; the drain junction is the passive path at start-up
xmp1 vrect gatep pzp vrect sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2
xmp2 vrect gaten pzn vrect sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2

.ends bridge
