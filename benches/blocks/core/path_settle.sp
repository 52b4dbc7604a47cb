* elk_path settling at a code step and at pass-on

.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_swdrv.spice

* path under test
Xpath outp outn gp gd vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd vss elk_path

* a neighbour passing a static full-scale code into its own load
Xneighbour nearp nearn vdd vss vbn vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss elk_path

* two idle paths on the same gate line and outputs
Xidle1 outp outn vss vdd vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss elk_path
Xidle2 outp outn vss vdd vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss elk_path

* bias and load
Xbias iref vbn vdd vss elk_bias
Xload outp outn vdd vss elk_load
rbenchp vdd outp 50
rbenchn vdd outn 50
cpadp outp vss 200f
cpadn outn vss 200f
Xnearload nearp nearn vdd vss elk_load
rnearp vdd nearp 50
rnearn vdd nearn 50
cnearp nearp vss 200f
cnearn nearn vss 200f

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 127u

* code drivers from a standard-cell-like source, latches transparent
vcode code 0 pwl(0 0 1n 0 1.04n {vdd} 3.8n {vdd} 3.84n 0 7.8n 0 7.84n {vdd})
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

* mux gates, make before break
* A 50-ohm source stands in for the mux driver. The gate that turns on leads the one that turns off by 15 ps.
vpass gpsource 0 pwl(0 {vdd} 3.015n {vdd} 3.045n 0 5n 0 5.03n {vdd} 7.015n {vdd} 7.045n 0 9n 0 9.03n {vdd})
vdump gdsource 0 pwl(0 0 3n 0 3.03n {vdd} 5.015n {vdd} 5.045n 0 7n 0 7.03n {vdd} 9.015n {vdd} 9.045n 0)
rpass gpsource gp 50
rdump gdsource gd 50

.option method=gear reltol=1e-4

.control
save v(outp) v(outn) v(nearp) v(nearn) v(vbn) v(xp9) v(xn9) v(gp)
tran 1p 11n

* read the levels
let vd = v(outp) - v(outn)
meas tran high find vd at=10.95n
meas tran low find vd at=6.95n
meas tran stepped find vd at=2.99n
let lsb = (high - low)/63
let tolerance = lsb/2
let lsb_mv = lsb*1e3
print lsb_mv

* time the settling
* A code step is timed from its source edge, a pass-on from the pass gate crossing half the supply.
let error_code = abs(vd - stepped)
let error_low = abs(vd - low)
let error_high = abs(vd - high)
let half_supply = @vsupply[dc]/2
meas tran t_code when error_code=$&tolerance cross=last from=1n to=2.99n
meas tran t_low when error_low=$&tolerance cross=last from=5n to=6.99n
meas tran t_high when error_high=$&tolerance cross=last from=9n to=10.99n
meas tran edge_low when v(gp)=$&half_supply rise=1 from=4.9n to=5.3n
meas tran edge_high when v(gp)=$&half_supply rise=1 from=8.9n to=9.3n
let settle_code_ps = (t_code - 1n)*1e12
let settle_pass_low_ps = (t_low - edge_low)*1e12
let settle_pass_high_ps = (t_high - edge_high)*1e12

* take the larger error 500 ps after the crossing, near the end of a 532 ps slot
let slot_low = edge_low + 500p
let slot_high = edge_high + 500p
meas tran late_low find error_low at=$&slot_low
meas tran late_high find error_high at=$&slot_high
let slot_end_error_lsb = (late_low + late_high)/2/lsb + abs(late_low - late_high)/2/lsb
print settle_code_ps settle_pass_low_ps settle_pass_high_ps slot_end_error_lsb

* check the gate crossing and the gate line
let higher_gate = (v(xp9) + v(xn9))/2 + abs(v(xp9) - v(xn9))/2
meas tran crossing_rise_v min higher_gate from=1n to=1.8n
meas tran crossing_fall_v min higher_gate from=3.8n to=4.6n
meas tran vbn_swing pp v(vbn) from=1n to=3n
let vbn_kick_mv = vbn_swing*1e3
print crossing_rise_v crossing_fall_v vbn_kick_mv

* measure the kick on the neighbour
let near = v(nearp) - v(nearn)
meas tran near_quiet find near at=3.75n
let near_error = abs(near - near_quiet)
meas tran near_peak max near_error from=3.8n to=4.8n
meas tran near_late find near_error at=4.3n
let kick_peak_lsb = near_peak/lsb
let kick_500ps_lsb = near_late/lsb
print kick_peak_lsb kick_500ps_lsb
.endc

.end
