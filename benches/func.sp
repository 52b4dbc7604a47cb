* elk_loom function, N=4, 3 and 2 at their plan clocks
Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ frame load0 load1 load2 load3 outp outn vdd 0 elk_dac
.include circuits/elk_slice.spice
.include circuits/elk_dac.spice
.include benches/include/stimulus.spice

* known load for the full-scale current
Xrefload refp refn vref 0 elk_load
Vref vref 0 {vdd}
Irefp refp 0 2m
Irefn refn 0 2m

* DC path for the ring's dynamic nodes
* Without it the operating point of the two-token start fails at slow_cold.
* 10 Gohm to ground on every node adds at most 0.13 nA.
.option rshunt=1e10

* the ring starts with two tokens
.ic v(xdac.xring.q0)={vdd} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={vdd}
+ v(xdac.xring.q2)={vdd} v(xdac.xring.qb2)=0 v(xdac.xring.q3)=0 v(xdac.xring.qb3)={vdd}

.param fs=1880e6 nsel1v=1 nsel0v=0 pat1v=0 pat0v=0 trst=4n
.save v(outp) v(outn) v(frame) v(rst_n) v(vdd) v(xdac.xslice0.gp) v(xdac.xslice1.gp) v(xdac.xslice2.gp) v(xdac.xslice3.gp)
.save v(c00) v(c01) v(c02) v(c03) v(c04) v(c05) v(c06) v(c07) v(c08) v(c09) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24) v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31) v(c32) v(c33) v(c34) v(c35) v(c36) v(c37) v(c38) v(c39)
.save v(refp) v(vref)

.control
set wr_singlescale
set wr_vecnames

* N=4 at 1880 MS/s
tran 10p 21n
let out = v(outp) - v(outn)
let gp0 = v(xdac.xslice0.gp)
let gp1 = v(xdac.xslice1.gp)
let gp2 = v(xdac.xslice2.gp)
let gp3 = v(xdac.xslice3.gp)
let rst = v(rst_n)
let vsup = v(vdd)
let ref = v(vref) - v(refp)
wrdata func_n4.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39

* N=3 at 1580 MS/s
alterparam fs=1580e6
alterparam nsel1v=0
alterparam nsel0v=1
reset
tran 10p 22n
let out = v(outp) - v(outn)
let gp0 = v(xdac.xslice0.gp)
let gp1 = v(xdac.xslice1.gp)
let gp2 = v(xdac.xslice2.gp)
let gp3 = v(xdac.xslice3.gp)
let rst = v(rst_n)
let vsup = v(vdd)
let ref = v(vref) - v(refp)
wrdata func_n3.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39

* N=2 at 1220 MS/s
alterparam fs=1220e6
alterparam nsel0v=0
reset
tran 10p 26n
let out = v(outp) - v(outn)
let gp0 = v(xdac.xslice0.gp)
let gp1 = v(xdac.xslice1.gp)
let gp2 = v(xdac.xslice2.gp)
let gp3 = v(xdac.xslice3.gp)
let rst = v(rst_n)
let vsup = v(vdd)
let ref = v(vref) - v(refp)
wrdata func_n2.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
.endc
.end
