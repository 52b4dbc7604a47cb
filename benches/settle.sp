* elk_loom settling, N=4 at 1880 MS/s, each path's code inverted every frame
Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ frame load0 load1 load2 load3 outp outn vdd 0 elk_dac
.include circuits/elk_slice.spice
.include circuits/elk_dac.spice
.include benches/include/stimulus.spice

* DC path for the ring's dynamic nodes
* Without it the operating point of the two-token start fails at slow_cold.
* 10 Gohm to ground on every node adds at most 0.13 nA.
.option rshunt=1e10

* the ring starts with two tokens
.ic v(xdac.xring.q0)={vdd} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={vdd}
+ v(xdac.xring.q2)={vdd} v(xdac.xring.qb2)=0 v(xdac.xring.q3)=0 v(xdac.xring.qb3)={vdd}

.param fs=1880e6 nsel1v=1 nsel0v=0 pat1v=0 pat0v=1 trst=4n
.save v(outp) v(outn) v(frame) v(rst_n) v(vdd) v(xdac.xslice0.gp) v(xdac.xslice1.gp) v(xdac.xslice2.gp) v(xdac.xslice3.gp)

.control
set wr_singlescale
set wr_vecnames

* full rate
tran 10p 19n
let out = v(outp) - v(outn)
let gp0 = v(xdac.xslice0.gp)
let gp1 = v(xdac.xslice1.gp)
let gp2 = v(xdac.xslice2.gp)
let gp3 = v(xdac.xslice3.gp)
let rst = v(rst_n)
let vsup = v(vdd)
wrdata settle_fast.dat out gp0 gp1 gp2 gp3 frame rst vsup

* static levels at a quarter of the rate
alterparam fs=470e6
reset
tran 10p 42n
let out = v(outp) - v(outn)
let gp0 = v(xdac.xslice0.gp)
let gp1 = v(xdac.xslice1.gp)
let gp2 = v(xdac.xslice2.gp)
let gp3 = v(xdac.xslice3.gp)
let rst = v(rst_n)
let vsup = v(vdd)
wrdata settle_slow.dat out gp0 gp1 gp2 gp3 frame rst vsup
.endc
.end
