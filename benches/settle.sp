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
.option rshunt=1e10 klu reltol=3e-4
* KLU, and reltol 3e-4 in place of the configuration's 1e-4, each checked once
* against the default run (doc/notes/ci-budget.md).

* the ring starts with two tokens
.ic v(xdac.xring.q0)={vdd} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={vdd}
+ v(xdac.xring.q2)={vdd} v(xdac.xring.qb2)=0 v(xdac.xring.q3)=0 v(xdac.xring.qb3)={vdd}

* code forcing for the static levels
* Each code line is pulled to the bits of its path's level source by a conductance of
* v(force) siemens, which is zero in the transient and overrides the 1 kohm code line
* to within 15 uV in the operating points.
Vforce force 0 0
Vlevel0 level0 0 0
Vlevel1 level1 0 0
Vlevel2 level2 0 0
Vlevel3 level3 0 0
Bforce00 c00 0 i = v(force) * (v(c00) - {vdd} * (floor((v(level0)+0.25)/1) - 2*floor((v(level0)+0.25)/2)))
Bforce01 c01 0 i = v(force) * (v(c01) - {vdd} * (floor((v(level0)+0.25)/2) - 2*floor((v(level0)+0.25)/4)))
Bforce02 c02 0 i = v(force) * (v(c02) - {vdd} * (floor((v(level0)+0.25)/4) - 2*floor((v(level0)+0.25)/8)))
Bforce03 c03 0 i = v(force) * (v(c03) - {vdd} * u(floor((v(level0)+0.25)/8) - 0.5))
Bforce04 c04 0 i = v(force) * (v(c04) - {vdd} * u(floor((v(level0)+0.25)/8) - 1.5))
Bforce05 c05 0 i = v(force) * (v(c05) - {vdd} * u(floor((v(level0)+0.25)/8) - 2.5))
Bforce06 c06 0 i = v(force) * (v(c06) - {vdd} * u(floor((v(level0)+0.25)/8) - 3.5))
Bforce07 c07 0 i = v(force) * (v(c07) - {vdd} * u(floor((v(level0)+0.25)/8) - 4.5))
Bforce08 c08 0 i = v(force) * (v(c08) - {vdd} * u(floor((v(level0)+0.25)/8) - 5.5))
Bforce09 c09 0 i = v(force) * (v(c09) - {vdd} * u(floor((v(level0)+0.25)/8) - 6.5))
Bforce10 c10 0 i = v(force) * (v(c10) - {vdd} * (floor((v(level1)+0.25)/1) - 2*floor((v(level1)+0.25)/2)))
Bforce11 c11 0 i = v(force) * (v(c11) - {vdd} * (floor((v(level1)+0.25)/2) - 2*floor((v(level1)+0.25)/4)))
Bforce12 c12 0 i = v(force) * (v(c12) - {vdd} * (floor((v(level1)+0.25)/4) - 2*floor((v(level1)+0.25)/8)))
Bforce13 c13 0 i = v(force) * (v(c13) - {vdd} * u(floor((v(level1)+0.25)/8) - 0.5))
Bforce14 c14 0 i = v(force) * (v(c14) - {vdd} * u(floor((v(level1)+0.25)/8) - 1.5))
Bforce15 c15 0 i = v(force) * (v(c15) - {vdd} * u(floor((v(level1)+0.25)/8) - 2.5))
Bforce16 c16 0 i = v(force) * (v(c16) - {vdd} * u(floor((v(level1)+0.25)/8) - 3.5))
Bforce17 c17 0 i = v(force) * (v(c17) - {vdd} * u(floor((v(level1)+0.25)/8) - 4.5))
Bforce18 c18 0 i = v(force) * (v(c18) - {vdd} * u(floor((v(level1)+0.25)/8) - 5.5))
Bforce19 c19 0 i = v(force) * (v(c19) - {vdd} * u(floor((v(level1)+0.25)/8) - 6.5))
Bforce20 c20 0 i = v(force) * (v(c20) - {vdd} * (floor((v(level2)+0.25)/1) - 2*floor((v(level2)+0.25)/2)))
Bforce21 c21 0 i = v(force) * (v(c21) - {vdd} * (floor((v(level2)+0.25)/2) - 2*floor((v(level2)+0.25)/4)))
Bforce22 c22 0 i = v(force) * (v(c22) - {vdd} * (floor((v(level2)+0.25)/4) - 2*floor((v(level2)+0.25)/8)))
Bforce23 c23 0 i = v(force) * (v(c23) - {vdd} * u(floor((v(level2)+0.25)/8) - 0.5))
Bforce24 c24 0 i = v(force) * (v(c24) - {vdd} * u(floor((v(level2)+0.25)/8) - 1.5))
Bforce25 c25 0 i = v(force) * (v(c25) - {vdd} * u(floor((v(level2)+0.25)/8) - 2.5))
Bforce26 c26 0 i = v(force) * (v(c26) - {vdd} * u(floor((v(level2)+0.25)/8) - 3.5))
Bforce27 c27 0 i = v(force) * (v(c27) - {vdd} * u(floor((v(level2)+0.25)/8) - 4.5))
Bforce28 c28 0 i = v(force) * (v(c28) - {vdd} * u(floor((v(level2)+0.25)/8) - 5.5))
Bforce29 c29 0 i = v(force) * (v(c29) - {vdd} * u(floor((v(level2)+0.25)/8) - 6.5))
Bforce30 c30 0 i = v(force) * (v(c30) - {vdd} * (floor((v(level3)+0.25)/1) - 2*floor((v(level3)+0.25)/2)))
Bforce31 c31 0 i = v(force) * (v(c31) - {vdd} * (floor((v(level3)+0.25)/2) - 2*floor((v(level3)+0.25)/4)))
Bforce32 c32 0 i = v(force) * (v(c32) - {vdd} * (floor((v(level3)+0.25)/4) - 2*floor((v(level3)+0.25)/8)))
Bforce33 c33 0 i = v(force) * (v(c33) - {vdd} * u(floor((v(level3)+0.25)/8) - 0.5))
Bforce34 c34 0 i = v(force) * (v(c34) - {vdd} * u(floor((v(level3)+0.25)/8) - 1.5))
Bforce35 c35 0 i = v(force) * (v(c35) - {vdd} * u(floor((v(level3)+0.25)/8) - 2.5))
Bforce36 c36 0 i = v(force) * (v(c36) - {vdd} * u(floor((v(level3)+0.25)/8) - 3.5))
Bforce37 c37 0 i = v(force) * (v(c37) - {vdd} * u(floor((v(level3)+0.25)/8) - 4.5))
Bforce38 c38 0 i = v(force) * (v(c38) - {vdd} * u(floor((v(level3)+0.25)/8) - 5.5))
Bforce39 c39 0 i = v(force) * (v(c39) - {vdd} * u(floor((v(level3)+0.25)/8) - 6.5))

.param fs=1880e6 nsel1v=1 nsel0v=0 pat1v=0 pat0v=1 trst=4n
.save v(outp) v(outn) v(frame) v(rst_n) v(vdd) v(xdac.xslice0.gp) v(xdac.xslice1.gp) v(xdac.xslice2.gp) v(xdac.xslice3.gp)

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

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

* static level of each held path at each code of the pattern, the other paths dumped at 0
alter @vforce[dc] = 100
alter @vhold[dc] = $&supply
echo "path code level" > settle_static.dat
foreach path 0 1 2 3
  let select1 = $&supply * floor($path / 2)
  let select0 = $&supply * ($path - 2 * floor($path / 2))
  alter @vhsel1[dc] = $&select1
  alter @vhsel0[dc] = $&select0
  foreach code 0 63
    alter @vlevel$path[dc] = $code
    op
    let level = v(outp) - v(outn)
    echo "$path $code $&level" >> settle_static.dat
  end
  alter @vlevel$path[dc] = 0
end
.endc
.end
