* Carrier clock level shifter
.subckt clockshift in vrect vdd clk gnd

* input inverter on vdd, 5 V gates take the vrect swing of the pass gate
xmi1p n1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmi1n n1 in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Schmitt trigger
xms1 n2 n1 ns1 gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xms2 ns1 n1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xms3 vdd n2 ns1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xms4 n2 n1 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xms5 ps1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xms6 gnd n2 ps1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output buffer: clk high while the pzp pass device conducts
xmo1p clk n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmo1n clk n2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* estimated wire loads
cw1 n1 gnd 3f
cw2 n2 gnd 3f
cw4 clk gnd 5f
cw5 ns1 gnd 1f
cw6 ps1 gnd 1f
.ends clockshift
