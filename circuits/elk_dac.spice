* elk_dac

.subckt elk_dac clk nsel1 nsel0 hold hsel1 hsel0 iref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 frame load0 load1 load2 load3 outp outn vdd vss

* path enables, mux clocks and logic clocks
Xring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd vss elk_ring

* gate line
Xbias iref vbn vdd vss elk_bias

* paths, index strapped to the rails
Xslice0 outp outn vbn arm0 ckp ckn hold hsel1 hsel0 vss vss c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 vdd vss elk_slice
Xslice1 outp outn vbn arm1 ckp ckn hold hsel1 hsel0 vss vdd c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 vdd vss elk_slice
Xslice2 outp outn vbn arm2 ckp ckn hold hsel1 hsel0 vdd vss c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 vdd vss elk_slice
Xslice3 outp outn vbn arm3 ckp ckn hold hsel1 hsel0 vdd vdd c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 vdd vss elk_slice

* back-terminations
Xload outp outn vdd vss elk_load

.ends elk_dac
