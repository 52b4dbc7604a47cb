* elk_loom linearity, each path held, 64 codes, DC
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
.option rshunt=1e10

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

.control
set wr_singlescale
let supply = @vdd[dc]

* path 0
dc vcode 0 63 1
wrdata linearity0.dat v(outp)-v(outn)

* path 1
alter @vhsel0[dc] = $&supply
dc vcode 0 63 1
wrdata linearity1.dat v(outp)-v(outn)

* path 2
alter @vhsel1[dc] = $&supply
alter @vhsel0[dc] = 0
dc vcode 0 63 1
wrdata linearity2.dat v(outp)-v(outn)

* path 3
alter @vhsel0[dc] = $&supply
dc vcode 0 63 1
wrdata linearity3.dat v(outp)-v(outn)
.endc
.end
