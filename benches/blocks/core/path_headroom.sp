* elk_path headroom at full scale

.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_swdrv.spice

* path under test, held in pass
Xpath outp outn vdd vss vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd vss elk_path

* bias and load
Xbias iref vbn vdd vss elk_bias
Xload outp outn vload vss elk_load
rbenchp vload outp 50
rbenchn vload outn 50

* supplies and reference
* The load has its own supply, so its current is the path's output current.
vsupply vdd 0 {vdd}
vloadsupply vload 0 {vdd}
vground vss 0 0
iref vdd iref 127u

* code drivers, latches transparent
vcode code 0 {vdd}
rcode0 code in0 1k
Xdriver0 in0 xp0 xn0 vdd vss vdd vss elk_swdrv
rcode1 code in1 1k
Xdriver1 in1 xp1 xn1 vdd vss vdd vss elk_swdrv
rcode2 code in2 1k
Xdriver2 in2 xp2 xn2 vdd vss vdd vss elk_swdrv
rcode3 code in3 1k
Xdriver3 in3 xp3 xn3 vdd vss vdd vss elk_swdrv
rcode4 code in4 1k
Xdriver4 in4 xp4 xn4 vdd vss vdd vss elk_swdrv
rcode5 code in5 1k
Xdriver5 in5 xp5 xn5 vdd vss vdd vss elk_swdrv
rcode6 code in6 1k
Xdriver6 in6 xp6 xn6 vdd vss vdd vss elk_swdrv
rcode7 code in7 1k
Xdriver7 in7 xp7 xn7 vdd vss vdd vss elk_swdrv
rcode8 code in8 1k
Xdriver8 in8 xp8 xn8 vdd vss vdd vss elk_swdrv
rcode9 code in9 1k
Xdriver9 in9 xp9 xn9 vdd vss vdd vss elk_swdrv

.control

* solve code 63, full scale on outn
op

* read the mux
* The load also carries both keep-alive currents, which are taken off.
let keepalive_ma_63 = (@n.xpath.xkap.nsg13_lv_nmos[ids] + @n.xpath.xkan.nsg13_lv_nmos[ids])*1e3
let full_scale_ma_63 = -i(vloadsupply)*1e3 - keepalive_ma_63
let output_low_v_63 = v(outn)
let mux_source_v_63 = v(xpath.nn)
let mux_vdsat_mv_63 = @n.xpath.xpassn.nsg13_lv_nmos[vdss]*1e3
let mux_margin_mv_63 = @n.xpath.xpassn.nsg13_lv_nmos[vsat]*1e3

* take the worst switch and source
let switch_vsat = vector(10)
let switch_vds = vector(10)
let source_vsat = vector(10)
let switch_vsat[0] = @n.xpath.xn0.nsg13_lv_nmos[vsat]
let switch_vds[0] = @n.xpath.xn0.nsg13_lv_nmos[vds]
let source_vsat[0] = @n.xpath.xs0.nsg13_lv_nmos[vsat]
let switch_vsat[1] = @n.xpath.xn1.nsg13_lv_nmos[vsat]
let switch_vds[1] = @n.xpath.xn1.nsg13_lv_nmos[vds]
let source_vsat[1] = @n.xpath.xs1.nsg13_lv_nmos[vsat]
let switch_vsat[2] = @n.xpath.xn2.nsg13_lv_nmos[vsat]
let switch_vds[2] = @n.xpath.xn2.nsg13_lv_nmos[vds]
let source_vsat[2] = @n.xpath.xs2.nsg13_lv_nmos[vsat]
let switch_vsat[3] = @n.xpath.xn3.nsg13_lv_nmos[vsat]
let switch_vds[3] = @n.xpath.xn3.nsg13_lv_nmos[vds]
let source_vsat[3] = @n.xpath.xs3.nsg13_lv_nmos[vsat]
let switch_vsat[4] = @n.xpath.xn4.nsg13_lv_nmos[vsat]
let switch_vds[4] = @n.xpath.xn4.nsg13_lv_nmos[vds]
let source_vsat[4] = @n.xpath.xs4.nsg13_lv_nmos[vsat]
let switch_vsat[5] = @n.xpath.xn5.nsg13_lv_nmos[vsat]
let switch_vds[5] = @n.xpath.xn5.nsg13_lv_nmos[vds]
let source_vsat[5] = @n.xpath.xs5.nsg13_lv_nmos[vsat]
let switch_vsat[6] = @n.xpath.xn6.nsg13_lv_nmos[vsat]
let switch_vds[6] = @n.xpath.xn6.nsg13_lv_nmos[vds]
let source_vsat[6] = @n.xpath.xs6.nsg13_lv_nmos[vsat]
let switch_vsat[7] = @n.xpath.xn7.nsg13_lv_nmos[vsat]
let switch_vds[7] = @n.xpath.xn7.nsg13_lv_nmos[vds]
let source_vsat[7] = @n.xpath.xs7.nsg13_lv_nmos[vsat]
let switch_vsat[8] = @n.xpath.xn8.nsg13_lv_nmos[vsat]
let switch_vds[8] = @n.xpath.xn8.nsg13_lv_nmos[vds]
let source_vsat[8] = @n.xpath.xs8.nsg13_lv_nmos[vsat]
let switch_vsat[9] = @n.xpath.xn9.nsg13_lv_nmos[vsat]
let switch_vds[9] = @n.xpath.xn9.nsg13_lv_nmos[vds]
let source_vsat[9] = @n.xpath.xs9.nsg13_lv_nmos[vsat]
let switch_margin_mv_63 = -vecmax(switch_vsat)*1e3
let switch_drop_mv_63 = vecmax(switch_vds)*1e3
let source_margin_mv_63 = vecmin(source_vsat)*1e3
let switch_vdsat_mv_63 = @n.xpath.xn9.nsg13_lv_nmos[vdss]*1e3
let source_vdsat_mv_63 = @n.xpath.xs9.nsg13_lv_nmos[vdss]*1e3
let source_vds_mv_63 = v(xpath.drain9)*1e3
print full_scale_ma_63 keepalive_ma_63 output_low_v_63 mux_source_v_63
print mux_margin_mv_63 switch_margin_mv_63 source_margin_mv_63
print mux_vdsat_mv_63 switch_vdsat_mv_63 switch_drop_mv_63 source_vdsat_mv_63 source_vds_mv_63

* solve code 0, full scale on outp
alter vcode dc = 0
op

* read the mux
* The load also carries both keep-alive currents, which are taken off.
let keepalive_ma_0 = (@n.xpath.xkap.nsg13_lv_nmos[ids] + @n.xpath.xkan.nsg13_lv_nmos[ids])*1e3
let full_scale_ma_0 = -i(vloadsupply)*1e3 - keepalive_ma_0
let output_low_v_0 = v(outp)
let mux_source_v_0 = v(xpath.np)
let mux_vdsat_mv_0 = @n.xpath.xpassp.nsg13_lv_nmos[vdss]*1e3
let mux_margin_mv_0 = @n.xpath.xpassp.nsg13_lv_nmos[vsat]*1e3

* take the worst switch and source
let switch_vsat = vector(10)
let switch_vds = vector(10)
let source_vsat = vector(10)
let switch_vsat[0] = @n.xpath.xp0.nsg13_lv_nmos[vsat]
let switch_vds[0] = @n.xpath.xp0.nsg13_lv_nmos[vds]
let source_vsat[0] = @n.xpath.xs0.nsg13_lv_nmos[vsat]
let switch_vsat[1] = @n.xpath.xp1.nsg13_lv_nmos[vsat]
let switch_vds[1] = @n.xpath.xp1.nsg13_lv_nmos[vds]
let source_vsat[1] = @n.xpath.xs1.nsg13_lv_nmos[vsat]
let switch_vsat[2] = @n.xpath.xp2.nsg13_lv_nmos[vsat]
let switch_vds[2] = @n.xpath.xp2.nsg13_lv_nmos[vds]
let source_vsat[2] = @n.xpath.xs2.nsg13_lv_nmos[vsat]
let switch_vsat[3] = @n.xpath.xp3.nsg13_lv_nmos[vsat]
let switch_vds[3] = @n.xpath.xp3.nsg13_lv_nmos[vds]
let source_vsat[3] = @n.xpath.xs3.nsg13_lv_nmos[vsat]
let switch_vsat[4] = @n.xpath.xp4.nsg13_lv_nmos[vsat]
let switch_vds[4] = @n.xpath.xp4.nsg13_lv_nmos[vds]
let source_vsat[4] = @n.xpath.xs4.nsg13_lv_nmos[vsat]
let switch_vsat[5] = @n.xpath.xp5.nsg13_lv_nmos[vsat]
let switch_vds[5] = @n.xpath.xp5.nsg13_lv_nmos[vds]
let source_vsat[5] = @n.xpath.xs5.nsg13_lv_nmos[vsat]
let switch_vsat[6] = @n.xpath.xp6.nsg13_lv_nmos[vsat]
let switch_vds[6] = @n.xpath.xp6.nsg13_lv_nmos[vds]
let source_vsat[6] = @n.xpath.xs6.nsg13_lv_nmos[vsat]
let switch_vsat[7] = @n.xpath.xp7.nsg13_lv_nmos[vsat]
let switch_vds[7] = @n.xpath.xp7.nsg13_lv_nmos[vds]
let source_vsat[7] = @n.xpath.xs7.nsg13_lv_nmos[vsat]
let switch_vsat[8] = @n.xpath.xp8.nsg13_lv_nmos[vsat]
let switch_vds[8] = @n.xpath.xp8.nsg13_lv_nmos[vds]
let source_vsat[8] = @n.xpath.xs8.nsg13_lv_nmos[vsat]
let switch_vsat[9] = @n.xpath.xp9.nsg13_lv_nmos[vsat]
let switch_vds[9] = @n.xpath.xp9.nsg13_lv_nmos[vds]
let source_vsat[9] = @n.xpath.xs9.nsg13_lv_nmos[vsat]
let switch_margin_mv_0 = -vecmax(switch_vsat)*1e3
let switch_drop_mv_0 = vecmax(switch_vds)*1e3
let source_margin_mv_0 = vecmin(source_vsat)*1e3
let switch_vdsat_mv_0 = @n.xpath.xp9.nsg13_lv_nmos[vdss]*1e3
let source_vdsat_mv_0 = @n.xpath.xs9.nsg13_lv_nmos[vdss]*1e3
let source_vds_mv_0 = v(xpath.drain9)*1e3
print full_scale_ma_0 keepalive_ma_0 output_low_v_0 mux_source_v_0
print mux_margin_mv_0 switch_margin_mv_0 source_margin_mv_0
print mux_vdsat_mv_0 switch_vdsat_mv_0 switch_drop_mv_0 source_vdsat_mv_0 source_vds_mv_0

* report the worst of both codes
* The code 63 results live in the first operating-point plot.
let pair = vector(2)
let pair[0] = op1.mux_margin_mv_63
let pair[1] = mux_margin_mv_0
let mux_margin_mv = vecmin(pair)
let pair[0] = op1.switch_margin_mv_63
let pair[1] = switch_margin_mv_0
let switch_margin_mv = vecmin(pair)
let pair[0] = op1.source_margin_mv_63
let pair[1] = source_margin_mv_0
let source_margin_mv = vecmin(pair)
let pair[0] = op1.switch_drop_mv_63
let pair[1] = switch_drop_mv_0
let switch_drop_mv = vecmax(pair)
let full_scale_ma = (op1.full_scale_ma_63 + full_scale_ma_0)/2
print full_scale_ma mux_margin_mv switch_margin_mv source_margin_mv switch_drop_mv
.endc

.end
