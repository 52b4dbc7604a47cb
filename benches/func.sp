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
.option rshunt=1e10 klu reltol=3e-4
* KLU, and reltol 3e-4 in place of the configuration's 1e-4, each checked once
* against the default run (doc/notes/ci-budget.md).

* the ring starts with two tokens
.ic v(xdac.xring.q0)={vdd} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={vdd}
+ v(xdac.xring.q2)={vdd} v(xdac.xring.qb2)=0 v(xdac.xring.q3)=0 v(xdac.xring.qb3)={vdd}

.param fs=1880e6 nsel1v=1 nsel0v=0 pat1v=0 pat0v=0 trst=4n
.save v(outp) v(outn) v(frame) v(rst_n) v(vdd) v(xdac.xslice0.gp) v(xdac.xslice1.gp) v(xdac.xslice2.gp) v(xdac.xslice3.gp)
.save v(c00) v(c01) v(c02) v(c03) v(c04) v(c05) v(c06) v(c07) v(c08) v(c09) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24) v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31) v(c32) v(c33) v(c34) v(c35) v(c36) v(c37) v(c38) v(c39)
.save v(refp) v(vref)
* switch gates of every cell, for the code margin
.save v(xdac.xslice0.xp0) v(xdac.xslice0.xn0) v(xdac.xslice0.xp1) v(xdac.xslice0.xn1) v(xdac.xslice0.xp2) v(xdac.xslice0.xn2) v(xdac.xslice0.xp3) v(xdac.xslice0.xn3) v(xdac.xslice0.xp4) v(xdac.xslice0.xn4) v(xdac.xslice0.xp5) v(xdac.xslice0.xn5) v(xdac.xslice0.xp6) v(xdac.xslice0.xn6) v(xdac.xslice0.xp7) v(xdac.xslice0.xn7) v(xdac.xslice0.xp8) v(xdac.xslice0.xn8) v(xdac.xslice0.xp9) v(xdac.xslice0.xn9)
.save v(xdac.xslice1.xp0) v(xdac.xslice1.xn0) v(xdac.xslice1.xp1) v(xdac.xslice1.xn1) v(xdac.xslice1.xp2) v(xdac.xslice1.xn2) v(xdac.xslice1.xp3) v(xdac.xslice1.xn3) v(xdac.xslice1.xp4) v(xdac.xslice1.xn4) v(xdac.xslice1.xp5) v(xdac.xslice1.xn5) v(xdac.xslice1.xp6) v(xdac.xslice1.xn6) v(xdac.xslice1.xp7) v(xdac.xslice1.xn7) v(xdac.xslice1.xp8) v(xdac.xslice1.xn8) v(xdac.xslice1.xp9) v(xdac.xslice1.xn9)
.save v(xdac.xslice2.xp0) v(xdac.xslice2.xn0) v(xdac.xslice2.xp1) v(xdac.xslice2.xn1) v(xdac.xslice2.xp2) v(xdac.xslice2.xn2) v(xdac.xslice2.xp3) v(xdac.xslice2.xn3) v(xdac.xslice2.xp4) v(xdac.xslice2.xn4) v(xdac.xslice2.xp5) v(xdac.xslice2.xn5) v(xdac.xslice2.xp6) v(xdac.xslice2.xn6) v(xdac.xslice2.xp7) v(xdac.xslice2.xn7) v(xdac.xslice2.xp8) v(xdac.xslice2.xn8) v(xdac.xslice2.xp9) v(xdac.xslice2.xn9)
.save v(xdac.xslice3.xp0) v(xdac.xslice3.xn0) v(xdac.xslice3.xp1) v(xdac.xslice3.xn1) v(xdac.xslice3.xp2) v(xdac.xslice3.xn2) v(xdac.xslice3.xp3) v(xdac.xslice3.xn3) v(xdac.xslice3.xp4) v(xdac.xslice3.xn4) v(xdac.xslice3.xp5) v(xdac.xslice3.xn5) v(xdac.xslice3.xp6) v(xdac.xslice3.xn6) v(xdac.xslice3.xp7) v(xdac.xslice3.xn7) v(xdac.xslice3.xp8) v(xdac.xslice3.xn8) v(xdac.xslice3.xp9) v(xdac.xslice3.xn9)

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
foreach b 0 1 2 3 4 5 6 7 8 9
  let xp0$b = v(xdac.xslice0.xp$b)
  let xn0$b = v(xdac.xslice0.xn$b)
  let xp1$b = v(xdac.xslice1.xp$b)
  let xn1$b = v(xdac.xslice1.xn$b)
  let xp2$b = v(xdac.xslice2.xp$b)
  let xn2$b = v(xdac.xslice2.xn$b)
  let xp3$b = v(xdac.xslice3.xp$b)
  let xn3$b = v(xdac.xslice3.xn$b)
end
wrdata func_n4.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 xp00 xn00 xp01 xn01 xp02 xn02 xp03 xn03 xp04 xn04 xp05 xn05 xp06 xn06 xp07 xn07 xp08 xn08 xp09 xn09 xp10 xn10 xp11 xn11 xp12 xn12 xp13 xn13 xp14 xn14 xp15 xn15 xp16 xn16 xp17 xn17 xp18 xn18 xp19 xn19 xp20 xn20 xp21 xn21 xp22 xn22 xp23 xn23 xp24 xn24 xp25 xn25 xp26 xn26 xp27 xn27 xp28 xn28 xp29 xn29 xp30 xn30 xp31 xn31 xp32 xn32 xp33 xn33 xp34 xn34 xp35 xn35 xp36 xn36 xp37 xn37 xp38 xn38 xp39 xn39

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
foreach b 0 1 2 3 4 5 6 7 8 9
  let xp0$b = v(xdac.xslice0.xp$b)
  let xn0$b = v(xdac.xslice0.xn$b)
  let xp1$b = v(xdac.xslice1.xp$b)
  let xn1$b = v(xdac.xslice1.xn$b)
  let xp2$b = v(xdac.xslice2.xp$b)
  let xn2$b = v(xdac.xslice2.xn$b)
  let xp3$b = v(xdac.xslice3.xp$b)
  let xn3$b = v(xdac.xslice3.xn$b)
end
wrdata func_n3.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 xp00 xn00 xp01 xn01 xp02 xn02 xp03 xn03 xp04 xn04 xp05 xn05 xp06 xn06 xp07 xn07 xp08 xn08 xp09 xn09 xp10 xn10 xp11 xn11 xp12 xn12 xp13 xn13 xp14 xn14 xp15 xn15 xp16 xn16 xp17 xn17 xp18 xn18 xp19 xn19 xp20 xn20 xp21 xn21 xp22 xn22 xp23 xn23 xp24 xn24 xp25 xn25 xp26 xn26 xp27 xn27 xp28 xn28 xp29 xn29 xp30 xn30 xp31 xn31 xp32 xn32 xp33 xn33 xp34 xn34 xp35 xn35 xp36 xn36 xp37 xn37 xp38 xn38 xp39 xn39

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
foreach b 0 1 2 3 4 5 6 7 8 9
  let xp0$b = v(xdac.xslice0.xp$b)
  let xn0$b = v(xdac.xslice0.xn$b)
  let xp1$b = v(xdac.xslice1.xp$b)
  let xn1$b = v(xdac.xslice1.xn$b)
  let xp2$b = v(xdac.xslice2.xp$b)
  let xn2$b = v(xdac.xslice2.xn$b)
  let xp3$b = v(xdac.xslice3.xp$b)
  let xn3$b = v(xdac.xslice3.xn$b)
end
wrdata func_n2.dat out gp0 gp1 gp2 gp3 frame rst vsup ref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 xp00 xn00 xp01 xn01 xp02 xn02 xp03 xn03 xp04 xn04 xp05 xn05 xp06 xn06 xp07 xn07 xp08 xn08 xp09 xn09 xp10 xn10 xp11 xn11 xp12 xn12 xp13 xn13 xp14 xn14 xp15 xn15 xp16 xn16 xp17 xn17 xp18 xn18 xp19 xn19 xp20 xn20 xp21 xn21 xp22 xn22 xp23 xn23 xp24 xn24 xp25 xn25 xp26 xn26 xp27 xn27 xp28 xn28 xp29 xn29 xp30 xn30 xp31 xn31 xp32 xn32 xp33 xn33 xp34 xn34 xp35 xn35 xp36 xn36 xp37 xn37 xp38 xn38 xp39 xn39
.endc
.end
