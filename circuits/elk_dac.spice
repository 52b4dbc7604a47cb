* elk_dac

.include elk_wires.spice

.subckt elk_dac clk nsel1 nsel0 hold hsel1 hsel0 iref c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 frame load0 load1 load2 load3 outp outn vdd vss

* path enables, mux clocks and logic clocks
Xring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd vss elk_ring

* gate line
Xbias iref vbn vdd vss elk_bias

* estimated top-level wiring until the top level is drawn
Xclock ckp ckn ckp0 ckp1 ckp2 ckp3 ckn0 ckn1 ckn2 ckn3 vss elk_clock_star
Xoutput outp outn outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vss elk_output_star
Xvbn vbn vbn0 vbn1 vbn2 vbn3 vss elk_vbn_star

* paths, index strapped to the rails
Xslice0 outp0 outn0 vbn0 arm0 ckp0 ckn0 hold hsel1 hsel0 vss vss c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 vdd vss elk_slice
Xslice1 outp1 outn1 vbn1 arm1 ckp1 ckn1 hold hsel1 hsel0 vss vdd c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 vdd vss elk_slice
Xslice2 outp2 outn2 vbn2 arm2 ckp2 ckn2 hold hsel1 hsel0 vdd vss c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 vdd vss elk_slice
Xslice3 outp3 outn3 vbn3 arm3 ckp3 ckn3 hold hsel1 hsel0 vdd vdd c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 vdd vss elk_slice

* back-terminations at the pads
Xload outp outn vdd vss elk_load

.ends elk_dac
