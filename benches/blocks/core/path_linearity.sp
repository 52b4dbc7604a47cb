* elk_path static transfer over 64 codes

.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_swdrv.spice

* path under test, held in pass
* It stays the first instance, so a seed draws the same mismatch as in the other decks.
Xpath outp outn vdd vss vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd vss elk_path

* bias and load
Xbias iref vbn vdd vss elk_bias
Xload outp outn vload vss elk_load
rbenchp vload outp 50
rbenchn vload outn 50

* supplies and reference
vsupply vdd 0 {vdd}
vloadsupply vload 0 {vdd}
vground vss 0 0
iref vdd iref 127u

* decode the swept code into three binary and seven thermometer bits
vcode code 0 0
Bbit0 bit0 0 V = {vdd} * (floor(v(code) + 0.5) - 2*floor((floor(v(code) + 0.5))/2))
Bbit1 bit1 0 V = {vdd} * (floor((v(code) + 0.5)/2) - 2*floor((floor((v(code) + 0.5)/2))/2))
Bbit2 bit2 0 V = {vdd} * (floor((v(code) + 0.5)/4) - 2*floor((floor((v(code) + 0.5)/4))/2))
Bbit3 bit3 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 0 - 0.5)
Bbit4 bit4 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 1 - 0.5)
Bbit5 bit5 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 2 - 0.5)
Bbit6 bit6 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 3 - 0.5)
Bbit7 bit7 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 4 - 0.5)
Bbit8 bit8 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 5 - 0.5)
Bbit9 bit9 0 V = {vdd} * u(floor((v(code) + 0.5)/8) - 6 - 0.5)

* code drivers, latches transparent
rcode0 bit0 in0 1k
Xdriver0 in0 xp0 xn0 vdd vss vdd vss elk_swdrv
rcode1 bit1 in1 1k
Xdriver1 in1 xp1 xn1 vdd vss vdd vss elk_swdrv
rcode2 bit2 in2 1k
Xdriver2 in2 xp2 xn2 vdd vss vdd vss elk_swdrv
rcode3 bit3 in3 1k
Xdriver3 in3 xp3 xn3 vdd vss vdd vss elk_swdrv
rcode4 bit4 in4 1k
Xdriver4 in4 xp4 xn4 vdd vss vdd vss elk_swdrv
rcode5 bit5 in5 1k
Xdriver5 in5 xp5 xn5 vdd vss vdd vss elk_swdrv
rcode6 bit6 in6 1k
Xdriver6 in6 xp6 xn6 vdd vss vdd vss elk_swdrv
rcode7 bit7 in7 1k
Xdriver7 in7 xp7 xn7 vdd vss vdd vss elk_swdrv
rcode8 bit8 in8 1k
Xdriver8 in8 xp8 xn8 vdd vss vdd vss elk_swdrv
rcode9 bit9 in9 1k
Xdriver9 in9 xp9 xn9 vdd vss vdd vss elk_swdrv

.control
dc vcode 0 63 1

* fit the endpoints
let vd = v(outp) - v(outn)
let lsb = (vd[63] - vd[0])/63
let code = vector(64)
let inl = (vd - vd[0])/lsb - code
let dnl = (vd[1,63] - vd[0,62])/lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
print inl_lsb dnl_lsb

* read each cell in units of the average unit
let cell = vector(10)
let units = vector(10)
let cell[0] = (vd[1] - vd[0])/lsb
let cell[1] = (vd[2] - vd[0])/lsb
let cell[2] = (vd[4] - vd[0])/lsb
let units[0] = 1
let units[1] = 2
let units[2] = 4
let j = 0
while j < 7
  let cell[j + 3] = (vd[8*j + 8] - vd[8*j])/lsb
  let units[j + 3] = 8
  let j = j + 1
end

* pool the unit error, each cell weighted by its units
* The endpoint fit makes the weighted errors sum to zero, so nine of the ten are free.
let unit_error = cell/units - 1
let unit_sigma_pct = sqrt(mean(units*unit_error*unit_error)*10/9)*100
print unit_sigma_pct

* read the full scale at code 63
* The load also carries both keep-alive currents, which are taken off.
alter vcode dc = 63
op
let keepalive_ma = (@n.xpath.xkap.nsg13_lv_nmos[ids] + @n.xpath.xkan.nsg13_lv_nmos[ids])*1e3
let full_scale_ma = -i(vloadsupply)*1e3 - keepalive_ma
print full_scale_ma keepalive_ma
.endc

.end
