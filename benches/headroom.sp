* elk_loom headroom, full scale on each side of each held path, DC
Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
+ frame load0 load1 load2 load3 outp outn vdd 0 elk_dac
.include circuits/elk_slice.spice
.include circuits/elk_dac.spice

* DC convergence
* With the clock stopped the ring's dynamic nodes float, and each sweep point
* then takes hundreds of Newton iterations. 10 Gohm to ground on every node
* gives them a DC path and adds at most 0.13 nA, far below an LSB.
.option rshunt=1e10 klu
* KLU gave the same levels as Sparse 1.3 in about four fifths of the time.

* supplies and static pins
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vnsel1 nsel1 0 {vdd}
Vnsel0 nsel0 0 0
Vhold hold 0 {vdd}
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0
Iref vdd iref 127u

* line and pads
Rlinep outp vdd 50
Rlinen outn vdd 50
Cpadp outp 0 200f
Cpadn outn 0 200f

* code bits from the swept code, every path alike
Vcode code 0 0
Bbit0 b0 0 v = {vdd} * (floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bbit1 b1 0 v = {vdd} * (floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bbit2 b2 0 v = {vdd} * (floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bbit3 b3 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 0.5)
Bbit4 b4 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 1.5)
Bbit5 b5 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 2.5)
Bbit6 b6 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 3.5)
Bbit7 b7 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 4.5)
Bbit8 b8 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 5.5)
Bbit9 b9 0 v = {vdd} * u(floor((v(code)+0.25)/8) - 6.5)

* operating points of the held path
.save v(outp) v(outn) v(xdac.outp0) v(xdac.outn0) v(xdac.outp1) v(xdac.outn1) v(xdac.outp2) v(xdac.outn2) v(xdac.outp3) v(xdac.outn3)
.save v(xdac.xslice0.xpath.np) v(xdac.xslice0.xpath.nn) v(xdac.xslice0.xpath.drain0) v(xdac.xslice0.xpath.drain1) v(xdac.xslice0.xpath.drain2) v(xdac.xslice0.xpath.drain3) v(xdac.xslice0.xpath.drain4) v(xdac.xslice0.xpath.drain5) v(xdac.xslice0.xpath.drain6) v(xdac.xslice0.xpath.drain7) v(xdac.xslice0.xpath.drain8) v(xdac.xslice0.xpath.drain9)
.save @n.xdac.xslice0.xpath.xpassp.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xpassn.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice0.xpath.xs0.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs1.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs2.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs3.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs4.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs5.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs6.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs7.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs8.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xs9.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice0.xpath.xp0.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp1.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp2.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp3.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp4.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp5.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp6.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp7.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp8.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xp9.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn0.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn1.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn2.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn3.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn4.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn5.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn6.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn7.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn8.nsg13_lv_nmos[vdss] @n.xdac.xslice0.xpath.xn9.nsg13_lv_nmos[vdss]
.save v(xdac.xslice1.xpath.np) v(xdac.xslice1.xpath.nn) v(xdac.xslice1.xpath.drain0) v(xdac.xslice1.xpath.drain1) v(xdac.xslice1.xpath.drain2) v(xdac.xslice1.xpath.drain3) v(xdac.xslice1.xpath.drain4) v(xdac.xslice1.xpath.drain5) v(xdac.xslice1.xpath.drain6) v(xdac.xslice1.xpath.drain7) v(xdac.xslice1.xpath.drain8) v(xdac.xslice1.xpath.drain9)
.save @n.xdac.xslice1.xpath.xpassp.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xpassn.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice1.xpath.xs0.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs1.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs2.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs3.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs4.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs5.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs6.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs7.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs8.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xs9.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice1.xpath.xp0.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp1.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp2.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp3.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp4.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp5.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp6.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp7.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp8.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xp9.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn0.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn1.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn2.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn3.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn4.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn5.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn6.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn7.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn8.nsg13_lv_nmos[vdss] @n.xdac.xslice1.xpath.xn9.nsg13_lv_nmos[vdss]
.save v(xdac.xslice2.xpath.np) v(xdac.xslice2.xpath.nn) v(xdac.xslice2.xpath.drain0) v(xdac.xslice2.xpath.drain1) v(xdac.xslice2.xpath.drain2) v(xdac.xslice2.xpath.drain3) v(xdac.xslice2.xpath.drain4) v(xdac.xslice2.xpath.drain5) v(xdac.xslice2.xpath.drain6) v(xdac.xslice2.xpath.drain7) v(xdac.xslice2.xpath.drain8) v(xdac.xslice2.xpath.drain9)
.save @n.xdac.xslice2.xpath.xpassp.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xpassn.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice2.xpath.xs0.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs1.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs2.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs3.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs4.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs5.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs6.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs7.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs8.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xs9.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice2.xpath.xp0.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp1.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp2.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp3.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp4.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp5.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp6.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp7.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp8.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xp9.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn0.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn1.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn2.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn3.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn4.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn5.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn6.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn7.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn8.nsg13_lv_nmos[vdss] @n.xdac.xslice2.xpath.xn9.nsg13_lv_nmos[vdss]
.save v(xdac.xslice3.xpath.np) v(xdac.xslice3.xpath.nn) v(xdac.xslice3.xpath.drain0) v(xdac.xslice3.xpath.drain1) v(xdac.xslice3.xpath.drain2) v(xdac.xslice3.xpath.drain3) v(xdac.xslice3.xpath.drain4) v(xdac.xslice3.xpath.drain5) v(xdac.xslice3.xpath.drain6) v(xdac.xslice3.xpath.drain7) v(xdac.xslice3.xpath.drain8) v(xdac.xslice3.xpath.drain9)
.save @n.xdac.xslice3.xpath.xpassp.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xpassn.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice3.xpath.xs0.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs1.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs2.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs3.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs4.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs5.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs6.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs7.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs8.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xs9.nsg13_lv_nmos[vdss]
.save @n.xdac.xslice3.xpath.xp0.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp1.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp2.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp3.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp4.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp5.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp6.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp7.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp8.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xp9.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn0.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn1.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn2.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn3.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn4.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn5.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn6.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn7.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn8.nsg13_lv_nmos[vdss] @n.xdac.xslice3.xpath.xn9.nsg13_lv_nmos[vdss]

.control
let supply = @vdd[dc]
define lesser(a, b) (a + b - abs(a - b)) / 2
let mux = 1
let switch = 1
let source = 1

* path 0: code 0 loads the outp side, code 63 the outn side
alter @vhsel1[dc] = 0
alter @vhsel0[dc] = 0
dc vcode 0 63 63
let mux = lesser(lesser(mux, (v(xdac.outp0) - v(xdac.xslice0.xpath.np) - @n.xdac.xslice0.xpath.xpassp.nsg13_lv_nmos[vdss])[0]), (v(xdac.outn0) - v(xdac.xslice0.xpath.nn) - @n.xdac.xslice0.xpath.xpassn.nsg13_lv_nmos[vdss])[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp0.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain0))[0]), (@n.xdac.xslice0.xpath.xn0.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain0))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp1.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain1))[0]), (@n.xdac.xslice0.xpath.xn1.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain1))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp2.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain2))[0]), (@n.xdac.xslice0.xpath.xn2.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain2))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp3.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain3))[0]), (@n.xdac.xslice0.xpath.xn3.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain3))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp4.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain4))[0]), (@n.xdac.xslice0.xpath.xn4.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain4))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp5.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain5))[0]), (@n.xdac.xslice0.xpath.xn5.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain5))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp6.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain6))[0]), (@n.xdac.xslice0.xpath.xn6.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain6))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp7.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain7))[0]), (@n.xdac.xslice0.xpath.xn7.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain7))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp8.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain8))[0]), (@n.xdac.xslice0.xpath.xn8.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain8))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice0.xpath.xp9.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.np) + v(xdac.xslice0.xpath.drain9))[0]), (@n.xdac.xslice0.xpath.xn9.nsg13_lv_nmos[vdss] - v(xdac.xslice0.xpath.nn) + v(xdac.xslice0.xpath.drain9))[1])
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain0) - @n.xdac.xslice0.xpath.xs0.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain1) - @n.xdac.xslice0.xpath.xs1.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain2) - @n.xdac.xslice0.xpath.xs2.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain3) - @n.xdac.xslice0.xpath.xs3.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain4) - @n.xdac.xslice0.xpath.xs4.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain5) - @n.xdac.xslice0.xpath.xs5.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain6) - @n.xdac.xslice0.xpath.xs6.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain7) - @n.xdac.xslice0.xpath.xs7.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain8) - @n.xdac.xslice0.xpath.xs8.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice0.xpath.drain9) - @n.xdac.xslice0.xpath.xs9.nsg13_lv_nmos[vdss]))

* path 1: code 0 loads the outp side, code 63 the outn side
alter @vhsel1[dc] = 0
alter @vhsel0[dc] = $&supply
dc vcode 0 63 63
let mux = lesser(lesser(mux, (v(xdac.outp1) - v(xdac.xslice1.xpath.np) - @n.xdac.xslice1.xpath.xpassp.nsg13_lv_nmos[vdss])[0]), (v(xdac.outn1) - v(xdac.xslice1.xpath.nn) - @n.xdac.xslice1.xpath.xpassn.nsg13_lv_nmos[vdss])[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp0.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain0))[0]), (@n.xdac.xslice1.xpath.xn0.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain0))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp1.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain1))[0]), (@n.xdac.xslice1.xpath.xn1.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain1))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp2.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain2))[0]), (@n.xdac.xslice1.xpath.xn2.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain2))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp3.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain3))[0]), (@n.xdac.xslice1.xpath.xn3.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain3))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp4.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain4))[0]), (@n.xdac.xslice1.xpath.xn4.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain4))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp5.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain5))[0]), (@n.xdac.xslice1.xpath.xn5.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain5))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp6.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain6))[0]), (@n.xdac.xslice1.xpath.xn6.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain6))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp7.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain7))[0]), (@n.xdac.xslice1.xpath.xn7.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain7))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp8.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain8))[0]), (@n.xdac.xslice1.xpath.xn8.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain8))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice1.xpath.xp9.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.np) + v(xdac.xslice1.xpath.drain9))[0]), (@n.xdac.xslice1.xpath.xn9.nsg13_lv_nmos[vdss] - v(xdac.xslice1.xpath.nn) + v(xdac.xslice1.xpath.drain9))[1])
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain0) - @n.xdac.xslice1.xpath.xs0.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain1) - @n.xdac.xslice1.xpath.xs1.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain2) - @n.xdac.xslice1.xpath.xs2.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain3) - @n.xdac.xslice1.xpath.xs3.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain4) - @n.xdac.xslice1.xpath.xs4.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain5) - @n.xdac.xslice1.xpath.xs5.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain6) - @n.xdac.xslice1.xpath.xs6.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain7) - @n.xdac.xslice1.xpath.xs7.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain8) - @n.xdac.xslice1.xpath.xs8.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice1.xpath.drain9) - @n.xdac.xslice1.xpath.xs9.nsg13_lv_nmos[vdss]))

* path 2: code 0 loads the outp side, code 63 the outn side
alter @vhsel1[dc] = $&supply
alter @vhsel0[dc] = 0
dc vcode 0 63 63
let mux = lesser(lesser(mux, (v(xdac.outp2) - v(xdac.xslice2.xpath.np) - @n.xdac.xslice2.xpath.xpassp.nsg13_lv_nmos[vdss])[0]), (v(xdac.outn2) - v(xdac.xslice2.xpath.nn) - @n.xdac.xslice2.xpath.xpassn.nsg13_lv_nmos[vdss])[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp0.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain0))[0]), (@n.xdac.xslice2.xpath.xn0.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain0))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp1.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain1))[0]), (@n.xdac.xslice2.xpath.xn1.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain1))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp2.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain2))[0]), (@n.xdac.xslice2.xpath.xn2.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain2))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp3.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain3))[0]), (@n.xdac.xslice2.xpath.xn3.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain3))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp4.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain4))[0]), (@n.xdac.xslice2.xpath.xn4.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain4))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp5.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain5))[0]), (@n.xdac.xslice2.xpath.xn5.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain5))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp6.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain6))[0]), (@n.xdac.xslice2.xpath.xn6.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain6))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp7.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain7))[0]), (@n.xdac.xslice2.xpath.xn7.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain7))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp8.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain8))[0]), (@n.xdac.xslice2.xpath.xn8.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain8))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice2.xpath.xp9.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.np) + v(xdac.xslice2.xpath.drain9))[0]), (@n.xdac.xslice2.xpath.xn9.nsg13_lv_nmos[vdss] - v(xdac.xslice2.xpath.nn) + v(xdac.xslice2.xpath.drain9))[1])
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain0) - @n.xdac.xslice2.xpath.xs0.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain1) - @n.xdac.xslice2.xpath.xs1.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain2) - @n.xdac.xslice2.xpath.xs2.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain3) - @n.xdac.xslice2.xpath.xs3.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain4) - @n.xdac.xslice2.xpath.xs4.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain5) - @n.xdac.xslice2.xpath.xs5.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain6) - @n.xdac.xslice2.xpath.xs6.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain7) - @n.xdac.xslice2.xpath.xs7.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain8) - @n.xdac.xslice2.xpath.xs8.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice2.xpath.drain9) - @n.xdac.xslice2.xpath.xs9.nsg13_lv_nmos[vdss]))

* path 3: code 0 loads the outp side, code 63 the outn side
alter @vhsel1[dc] = $&supply
alter @vhsel0[dc] = $&supply
dc vcode 0 63 63
let mux = lesser(lesser(mux, (v(xdac.outp3) - v(xdac.xslice3.xpath.np) - @n.xdac.xslice3.xpath.xpassp.nsg13_lv_nmos[vdss])[0]), (v(xdac.outn3) - v(xdac.xslice3.xpath.nn) - @n.xdac.xslice3.xpath.xpassn.nsg13_lv_nmos[vdss])[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp0.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain0))[0]), (@n.xdac.xslice3.xpath.xn0.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain0))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp1.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain1))[0]), (@n.xdac.xslice3.xpath.xn1.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain1))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp2.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain2))[0]), (@n.xdac.xslice3.xpath.xn2.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain2))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp3.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain3))[0]), (@n.xdac.xslice3.xpath.xn3.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain3))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp4.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain4))[0]), (@n.xdac.xslice3.xpath.xn4.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain4))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp5.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain5))[0]), (@n.xdac.xslice3.xpath.xn5.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain5))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp6.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain6))[0]), (@n.xdac.xslice3.xpath.xn6.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain6))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp7.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain7))[0]), (@n.xdac.xslice3.xpath.xn7.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain7))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp8.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain8))[0]), (@n.xdac.xslice3.xpath.xn8.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain8))[1])
let switch = lesser(lesser(switch, (@n.xdac.xslice3.xpath.xp9.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.np) + v(xdac.xslice3.xpath.drain9))[0]), (@n.xdac.xslice3.xpath.xn9.nsg13_lv_nmos[vdss] - v(xdac.xslice3.xpath.nn) + v(xdac.xslice3.xpath.drain9))[1])
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain0) - @n.xdac.xslice3.xpath.xs0.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain1) - @n.xdac.xslice3.xpath.xs1.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain2) - @n.xdac.xslice3.xpath.xs2.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain3) - @n.xdac.xslice3.xpath.xs3.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain4) - @n.xdac.xslice3.xpath.xs4.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain5) - @n.xdac.xslice3.xpath.xs5.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain6) - @n.xdac.xslice3.xpath.xs6.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain7) - @n.xdac.xslice3.xpath.xs7.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain8) - @n.xdac.xslice3.xpath.xs8.nsg13_lv_nmos[vdss]))
let source = lesser(source, vecmin(v(xdac.xslice3.xpath.drain9) - @n.xdac.xslice3.xpath.xs9.nsg13_lv_nmos[vdss]))

let lowest = vecmin(v(outn))
let mux_mv = 1000 * mux
let switch_mv = 1000 * switch
let source_mv = 1000 * source
let lowest_mv = 1000 * lowest
echo "mux_margin_mv = $&mux_mv"
echo "switch_margin_mv = $&switch_mv"
echo "source_margin_mv = $&source_mv"
echo "lowest_output_mv = $&lowest_mv"
.endc
.end
