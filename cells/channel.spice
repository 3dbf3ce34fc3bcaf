* Record-and-uplink channel
.include bridge.spice
.include comparator.spice
.include clockshift.spice
.include store.spice
.include ldo.spice
.include por.spice
.include bias.spice
.include chopper.spice
.include ota.spice
.include modulator.spice
.include drivers.spice

.subckt channel pzp pzn vinp vinn vref ibias gnd

* rectifier and store
xbridge pzp pzn vrect gatep gaten gnd bridge
xcmpp pzp vrect gatep ib_cmp1 clear gnd comparator
xcmpn pzn vrect gaten ib_cmp2 clear gnd comparator
xstore vrect gnd store

* supply, reset and bias
xldo vrect vdd vref ib_ldo clear gnd ldo
xpor vrect vdd pzp pzn por_n clear gnd por
xbias ibias vrect vdd por_n ib_cmp1 ib_cmp2 ib_ldo ib_ota ib_mod gnd bias

* carrier clock from the pzp pass gate
xclock gatep vrect vdd clk gnd clockshift

* sequencer through d_cosim
* The bridges only translate levels; every output is buffered by the drivers cell on vdd.
.model sequencer_threshold adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
.model sequencer_level dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=3n t_fall=3n
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aclock_reset [clk por_n] [clk_q porn_q] sequencer_threshold
asequencer [clk_q porn_q] [chopa_q chopb_q phi1_q phi2_q en_q] sequencer_model
alevels [chopa_q chopb_q phi1_q phi2_q en_q] [chopa_d chopb_d phi1_d phi2_d en_d] sequencer_level
xdrivers chopa_d chopb_d phi1_d phi2_d en_d vdd chopa chopb phi1 phi2 mod_en gnd drivers

* signal path: the chopper's zero switch closes with phi2
xchopper vinp vinn cinp cinn chopa chopb phi2 gnd chopper
xota cinp cinn outp outn vdd ib_ota phi1 phi2 gnd ota
xmodulator outp outn vrect vdd ib_mod mod_en gnd modulator

* estimated wire loads between blocks
cw1 vrect gnd 100f
cw2 vdd gnd 100f
cw3 clk gnd 5f
cw4 por_n gnd 5f
cw9 clear gnd 20f
cw5 cinp gnd 5f
cw6 cinn gnd 5f
cw7 outp gnd 10f
cw8 outn gnd 10f
.ends channel
