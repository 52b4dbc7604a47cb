* elk_loom linearity, each path held, 64 codes, DC
Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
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

* code bits of each path from its own swept code
* Only the held path sweeps. The dumped paths stay at code 0, because a
* thermometer cell that flips inside a dumped path costs a gmin-stepping
* rescue at every such point and does not reach the output.
Vcode0 code0 0 0
Bbit00 c00 0 v = {vdd} * (floor((v(code0)+0.25)/1) - 2*floor((v(code0)+0.25)/2))
Bbit01 c01 0 v = {vdd} * (floor((v(code0)+0.25)/2) - 2*floor((v(code0)+0.25)/4))
Bbit02 c02 0 v = {vdd} * (floor((v(code0)+0.25)/4) - 2*floor((v(code0)+0.25)/8))
Bbit03 c03 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 0.5)
Bbit04 c04 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 1.5)
Bbit05 c05 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 2.5)
Bbit06 c06 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 3.5)
Bbit07 c07 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 4.5)
Bbit08 c08 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 5.5)
Bbit09 c09 0 v = {vdd} * u(floor((v(code0)+0.25)/8) - 6.5)
Vcode1 code1 0 0
Bbit10 c10 0 v = {vdd} * (floor((v(code1)+0.25)/1) - 2*floor((v(code1)+0.25)/2))
Bbit11 c11 0 v = {vdd} * (floor((v(code1)+0.25)/2) - 2*floor((v(code1)+0.25)/4))
Bbit12 c12 0 v = {vdd} * (floor((v(code1)+0.25)/4) - 2*floor((v(code1)+0.25)/8))
Bbit13 c13 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 0.5)
Bbit14 c14 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 1.5)
Bbit15 c15 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 2.5)
Bbit16 c16 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 3.5)
Bbit17 c17 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 4.5)
Bbit18 c18 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 5.5)
Bbit19 c19 0 v = {vdd} * u(floor((v(code1)+0.25)/8) - 6.5)
Vcode2 code2 0 0
Bbit20 c20 0 v = {vdd} * (floor((v(code2)+0.25)/1) - 2*floor((v(code2)+0.25)/2))
Bbit21 c21 0 v = {vdd} * (floor((v(code2)+0.25)/2) - 2*floor((v(code2)+0.25)/4))
Bbit22 c22 0 v = {vdd} * (floor((v(code2)+0.25)/4) - 2*floor((v(code2)+0.25)/8))
Bbit23 c23 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 0.5)
Bbit24 c24 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 1.5)
Bbit25 c25 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 2.5)
Bbit26 c26 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 3.5)
Bbit27 c27 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 4.5)
Bbit28 c28 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 5.5)
Bbit29 c29 0 v = {vdd} * u(floor((v(code2)+0.25)/8) - 6.5)
Vcode3 code3 0 0
Bbit30 c30 0 v = {vdd} * (floor((v(code3)+0.25)/1) - 2*floor((v(code3)+0.25)/2))
Bbit31 c31 0 v = {vdd} * (floor((v(code3)+0.25)/2) - 2*floor((v(code3)+0.25)/4))
Bbit32 c32 0 v = {vdd} * (floor((v(code3)+0.25)/4) - 2*floor((v(code3)+0.25)/8))
Bbit33 c33 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 0.5)
Bbit34 c34 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 1.5)
Bbit35 c35 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 2.5)
Bbit36 c36 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 3.5)
Bbit37 c37 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 4.5)
Bbit38 c38 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 5.5)
Bbit39 c39 0 v = {vdd} * u(floor((v(code3)+0.25)/8) - 6.5)

.control
set wr_singlescale
let supply = @vdd[dc]

* path 0
dc vcode0 0 63 1
wrdata linearity0.dat v(outp)-v(outn)

* path 1
alter @vhsel0[dc] = $&supply
dc vcode1 0 63 1
wrdata linearity1.dat v(outp)-v(outn)

* path 2
alter @vhsel1[dc] = $&supply
alter @vhsel0[dc] = 0
dc vcode2 0 63 1
wrdata linearity2.dat v(outp)-v(outn)

* path 3
alter @vhsel0[dc] = $&supply
dc vcode3 0 63 1
wrdata linearity3.dat v(outp)-v(outn)
.endc
.end
