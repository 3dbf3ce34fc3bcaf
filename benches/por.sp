* Restart bench: POR, LDO and bias on the real rectifier, two pulses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bridge.spice
.include ../cells/comparator.spice
.include ../cells/store.spice
.include ../cells/clockshift.spice
.include ../cells/ldo.spice
.include ../cells/por.spice
.include ../cells/bias.spice
.option klu
.param fc=1.78e6 t0=2u tc={1/fc}

* two short pulses; the second starts one gap after the first
.param gap=20u n1=40 n2=25
.param t1={t0 + n1*tc + gap} tstop={t0 + n1*tc + gap + n2*tc}
.csparam t0={t0} t1={t1} tc={tc} n1={n1} tstop={tstop}
bpiezo sp sn v = (time > t0 && time < t0 + n1*tc) ? {vpk}*sin(2*pi*fc*(time - t0)) : (time > t1 && time < t1 + n2*tc) ? {vpk}*sin(2*pi*fc*(time - t1)) : 0

* piezo source impedance, 4 kOhm split across both terminals
rpzp sp pzp 2k
rpzn sn pzn 2k
rfloat sn 0 100meg

* bench references: 1.2 V through 1 kOhm, 1 uA into the bias diode
vref_source vref_s 0 1.2
rref vref_s vref 1k
ibias_source 0 ibias 1u

* rectifier, store and carrier clock
xbridge pzp pzn vrect gatep gaten 0 bridge
xcmpp pzp vrect gatep ib_cmp1 0 comparator
xcmpn pzn vrect gaten ib_cmp2 0 comparator
xstore vrect 0 store
xclock gatep vrect vdd clk 0 clockshift

* supply, reset and bias; the POR's supply pins are probed
xldo vrect vdd vref ib_ldo 0 ldo
vpor_rect vrect vrect_por 0
vpor_dd vdd vdd_por 0
xpor vrect_por vdd_por pzp por_n 0 por
xbias ibias vrect vdd por_n ib_cmp1 ib_cmp2 ib_ldo ib_ota ib_mod 0 bias

* the rest of the channel: 45 uA at the working levels, 17 uA of it through VDD
rrest vrect 0 84k
rrest_dd vdd 0 106k

* bias inputs of the OTA and modulator
xota_in ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmod_in ib_mod ib_mod vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads between blocks
cw1 vrect 0 100f
cw2 vdd 0 100f
cw3 clk 0 5f
cw4 por_n 0 5f

.control
set num_threads=1
save v(vrect) v(vdd) v(por_n) v(clk) i(vpor_rect) i(vpor_dd)
+ v(xpor.above) v(xpor.qo) v(xpor.qd) v(xpor.validb) v(xpor.lowb) v(xpor.ok) v(xpor.disarm) v(xpor.packet) v(xpor.enable) v(xpor.hit) v(xpor.qb) v(xpor.arm) v(xpor.taps) v(ib_ldo) v(xldo.nb) v(xldo.vb) v(xldo.tail) v(xldo.s1) v(xldo.s2) v(xldo.d) v(xldo.gate) v(xldo.hold) v(xldo.clr) v(xldo.rsv) v(ib_ota) v(ib_mod) v(xbias.ota_d) v(xbias.mod_d)
tran 5n $&tstop
let arrival1 = $&t0
let arrival2 = $&t1
let period = $&tc

* release of each pulse: por_n crossing 0.9 V
meas tran rise1 when v(por_n)=0.9 rise=1 from=$&arrival1 to=$&arrival2
meas tran rise2 when v(por_n)=0.9 rise=1 from=$&arrival2
let release_cycle_1 = (rise1 - arrival1)/period
let release_cycle_2 = (rise2 - arrival2)/period
print release_cycle_1 release_cycle_2

* clk rising edges on either side of each release
let back1 = rise1 - period
let back2 = rise2 - period
let next1 = rise1 + period
let next2 = rise2 + period
meas tran clk_before1 when v(clk)=0.9 rise=last from=$&back1 to=$&rise1
meas tran clk_after1 when v(clk)=0.9 rise=1 from=$&rise1 to=$&next1
meas tran clk_before2 when v(clk)=0.9 rise=last from=$&back2 to=$&rise2
meas tran clk_after2 when v(clk)=0.9 rise=1 from=$&rise2 to=$&next2
let margins = vector(4)
let margins[0] = (rise1 - clk_before1)/period
let margins[1] = (clk_after1 - rise1)/period
let margins[2] = (rise2 - clk_before2)/period
let margins[3] = (clk_after2 - rise2)/period
let capture_margin_cycles = vecmin(margins)
print capture_margin_cycles

* largest node that decides the release timing, at the second arrival
meas tran at_vrect find v(vrect) at=$&arrival2
meas tran at_vdd find v(vdd) at=$&arrival2
meas tran at_por_n find v(por_n) at=$&arrival2
meas tran at_above find v(xpor.above) at=$&arrival2
meas tran at_qo find v(xpor.qo) at=$&arrival2
meas tran at_qd find v(xpor.qd) at=$&arrival2
meas tran at_validb find v(xpor.validb) at=$&arrival2
meas tran at_lowb find v(xpor.lowb) at=$&arrival2
meas tran at_ok find v(xpor.ok) at=$&arrival2
meas tran at_disarm find v(xpor.disarm) at=$&arrival2
meas tran at_packet find v(xpor.packet) at=$&arrival2
meas tran at_enable find v(xpor.enable) at=$&arrival2
meas tran at_hit find v(xpor.hit) at=$&arrival2
meas tran at_qb find v(xpor.qb) at=$&arrival2
meas tran at_arm find v(xpor.arm) at=$&arrival2
meas tran at_taps find v(xpor.taps) at=$&arrival2
meas tran at_ib_ldo find v(ib_ldo) at=$&arrival2
meas tran at_nb find v(xldo.nb) at=$&arrival2
meas tran at_vb find v(xldo.vb) at=$&arrival2
meas tran at_tail find v(xldo.tail) at=$&arrival2
meas tran at_s1 find v(xldo.s1) at=$&arrival2
meas tran at_s2 find v(xldo.s2) at=$&arrival2
meas tran at_d find v(xldo.d) at=$&arrival2
meas tran at_gate find v(xldo.gate) at=$&arrival2
meas tran at_hold find v(xldo.hold) at=$&arrival2
meas tran at_clr find v(xldo.clr) at=$&arrival2
meas tran at_rsv find v(xldo.rsv) at=$&arrival2
meas tran at_ib_ota find v(ib_ota) at=$&arrival2
meas tran at_ib_mod find v(ib_mod) at=$&arrival2
meas tran at_ota_d find v(xbias.ota_d) at=$&arrival2
meas tran at_mod_d find v(xbias.mod_d) at=$&arrival2
let residuals = vector(25)
let residuals[0] = at_vrect
let residuals[1] = at_vdd
let residuals[2] = at_por_n
let residuals[3] = at_above
let residuals[4] = at_qo
let residuals[5] = at_qd
let residuals[6] = at_validb
let residuals[7] = at_lowb
let residuals[8] = at_ok
let residuals[9] = at_disarm
let residuals[10] = at_packet
let residuals[11] = at_enable
let residuals[12] = at_hit
let residuals[13] = at_qb
let residuals[14] = at_ib_ldo
let residuals[15] = at_nb
let residuals[16] = at_vb
let residuals[17] = at_tail
let residuals[18] = at_s1
let residuals[19] = at_s2
let residuals[20] = at_d
let residuals[21] = at_gate
let residuals[22] = at_hold
let residuals[23] = at_arm
let residuals[24] = at_taps
let residual_max_mv = 1000*vecmax(residuals)
print residual_max_mv
let bias_nodes = vector(4)
let bias_nodes[0] = at_ib_ota
let bias_nodes[1] = at_ib_mod
let bias_nodes[2] = at_ota_d
let bias_nodes[3] = at_mod_d
let bias_residual_max_mv = 1000*vecmax(bias_nodes)
print bias_residual_max_mv

* the LDO's discharge supply, which times the clear as the POR's hold does
let ldo_clear_mv = 1000*at_clr
let ldo_reserve_mv = 1000*at_rsv
print ldo_clear_mv ldo_reserve_mv

* VRECT as sampled at the arming edge, and VRECT at the release
meas tran armed when v(xpor.arm)=0.9 rise=last from=$&arrival1 to=$&rise1
meas tran held find v(xpor.taps) at=armed
let release_vrect_v = 5.5*held
meas tran vrect_at_release_v find v(vrect) at=rise1
print release_vrect_v vrect_at_release_v

* highest VDD from the first arrival, start-up of the regulator included
meas tran vdd_peak_v max v(vdd) from=$&arrival1 to=$&arrival2

* supply current of the POR over the last 15 cycles of the first pulse, VDD pin included
let settled = arrival1 + ($&n1 - 15)*period
let ending = arrival1 + $&n1*period
meas tran por_rect_avg avg i(vpor_rect) from=$&settled to=$&ending
meas tran por_dd_avg avg i(vpor_dd) from=$&settled to=$&ending
let por_current_ua = 1e6*(por_rect_avg + por_dd_avg)
print por_current_ua
.endc
.end
