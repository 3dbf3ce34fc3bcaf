* Sequencer co-simulation smoke test

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 period=561.8n

* Inverter and buffer
.subckt inverter in out vdd gnd
xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

.subckt buffer in out vdd gnd
x1 in mid vdd gnd inverter
x2 mid out vdd gnd inverter
.ends

* Supply, clock and reset
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} 100n 20n 20n {period/2-20n} {period})
rclock clk_src clk 1k
cclock clk 0 20f
vreset porn_src 0 pwl(0 0 3.05u 0 3.1u {vdd} 60.2u {vdd} 60.25u 0 64.35u 0 64.4u {vdd})
rreset porn_src por_n 1k
creset por_n 0 20f

* Sequencer through d_cosim
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aclk_por [clk por_n] [clk_q porn_q] threshold
aseq [clk_q porn_q] [chopa_q chopb_q phi1_q phi2_q en_q] sequencer_model
aout [chopa_q chopb_q phi1_q phi2_q en_q] [chopa_d chopb_d phi1_d phi2_d en_d] driver

* Output stage
xchopa chopa_d chopa vdd 0 buffer
xchopb chopb_d chopb vdd 0 buffer
xphi1 phi1_d phi1 vdd 0 buffer
xphi2 phi2_d phi2 vdd 0 buffer
xen en_d mod_en vdd 0 buffer
cchopa chopa 0 50f
cchopb chopb 0 50f
cphi1 phi1 0 50f
cphi2 phi2 0 50f
cen mod_en 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk por_n chopa chopb phi1 phi2 mod_en
tran 2n 110u
wrdata cosim_smoke.txt v(clk) v(por_n) v(chopa) v(chopb) v(phi1) v(phi2) v(mod_en)
quit
.endc

.end
