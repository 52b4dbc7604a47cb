* elk_wires

* branch lengths and widths (um), from the floorplan
.param wire_clock_length=114 wire_clock_width=1
.param wire_output_length=165 wire_output_width=5
.param wire_pad_length=158 wire_pad_width=5
.param wire_vbn_length=141 wire_vbn_width=1

* The clock branch to slice 0 is scaled by this factor, to show the skew of an unequal drawing.
.param wire_clock_stretch=1

* kit sheet resistance, typical (ohm/sq)
.param wire_metal3_sheet=0.088 wire_metal4_sheet=0.088 wire_topmetal1_sheet=0.018

* Wire capacitance is taken as 0.2 fF/um for a line of 1 um, plus 0.02 fF/um2 of plate to the
* shield below for the width beyond 1 um. The kit has no wire model, so the branches are plain R and C.
.param wire_clock_r={wire_metal3_sheet*wire_clock_length/wire_clock_width}
.param wire_clock_c={(0.2e-15+0.02e-15*(wire_clock_width-1))*wire_clock_length}
.param wire_output_r={wire_topmetal1_sheet*wire_output_length/wire_output_width}
.param wire_output_c={(0.2e-15+0.02e-15*(wire_output_width-1))*wire_output_length}
.param wire_pad_r={wire_topmetal1_sheet*wire_pad_length/wire_pad_width}
.param wire_pad_c={(0.2e-15+0.02e-15*(wire_pad_width-1))*wire_pad_length}
.param wire_vbn_r={wire_metal4_sheet*wire_vbn_length/wire_vbn_width}
.param wire_vbn_c={(0.2e-15+0.02e-15*(wire_vbn_width-1))*wire_vbn_length}

* clock pair from the ring to the four elk_muxdrv
.subckt elk_clock_star ckp ckn ckp0 ckp1 ckp2 ckp3 ckn0 ckn1 ckn2 ckn3 vss
Rckp0 ckp ckp0 {wire_clock_r*wire_clock_stretch}  $ Metal3, 114 um by 1 um, 10.0 ohm
Cckp0 ckp0 vss {wire_clock_c*wire_clock_stretch}  $ 23 fF, lumped at the elk_muxdrv end
Rckp1 ckp ckp1 {wire_clock_r}  $ as Rckp0
Cckp1 ckp1 vss {wire_clock_c}  $ as Cckp0
Rckp2 ckp ckp2 {wire_clock_r}  $ as Rckp0
Cckp2 ckp2 vss {wire_clock_c}  $ as Cckp0
Rckp3 ckp ckp3 {wire_clock_r}  $ as Rckp0
Cckp3 ckp3 vss {wire_clock_c}  $ as Cckp0
Rckn0 ckn ckn0 {wire_clock_r*wire_clock_stretch}  $ routed beside ckp, the same length
Cckn0 ckn0 vss {wire_clock_c*wire_clock_stretch}  $ as Cckp0
Rckn1 ckn ckn1 {wire_clock_r}  $ as Rckn0
Cckn1 ckn1 vss {wire_clock_c}  $ as Cckp0
Rckn2 ckn ckn2 {wire_clock_r}  $ as Rckn0
Cckn2 ckn2 vss {wire_clock_c}  $ as Cckp0
Rckn3 ckn ckn3 {wire_clock_r}  $ as Rckn0
Cckn3 ckn3 vss {wire_clock_c}  $ as Cckp0
.ends elk_clock_star

* outputs from the four mux taps to the centre, then one pair to the pads
.subckt elk_output_star outp outn outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vss
Routp0 outp0 outpc {wire_output_r}  $ TopMetal1, 165 um by 5 um over a Metal5 shield, 0.59 ohm
Coutp0 outp0 vss {wire_output_c}  $ 46 fF, lumped at the mux tap
Routp1 outp1 outpc {wire_output_r}  $ as Routp0
Coutp1 outp1 vss {wire_output_c}  $ as Coutp0
Routp2 outp2 outpc {wire_output_r}  $ as Routp0
Coutp2 outp2 vss {wire_output_c}  $ as Coutp0
Routp3 outp3 outpc {wire_output_r}  $ as Routp0
Coutp3 outp3 vss {wire_output_c}  $ as Coutp0
Routn0 outn0 outnc {wire_output_r}  $ as Routp0
Coutn0 outn0 vss {wire_output_c}  $ as Coutp0
Routn1 outn1 outnc {wire_output_r}  $ as Routp0
Coutn1 outn1 vss {wire_output_c}  $ as Coutp0
Routn2 outn2 outnc {wire_output_r}  $ as Routp0
Coutn2 outn2 vss {wire_output_c}  $ as Coutp0
Routn3 outn3 outnc {wire_output_r}  $ as Routp0
Coutn3 outn3 vss {wire_output_c}  $ as Coutp0
Rpadp outpc outp {wire_pad_r}  $ TopMetal1, 158 um by 5 um from the centre to the pad edge, 0.57 ohm
Cpadp outp vss {wire_pad_c}  $ 44 fF, lumped at the pad with the back-termination
Rpadn outnc outn {wire_pad_r}  $ as Rpadp
Cpadn outn vss {wire_pad_c}  $ as Cpadp
.ends elk_output_star

* gate line from the bias to each slice
.subckt elk_vbn_star vbn vbn0 vbn1 vbn2 vbn3 vss
Rvbn0 vbn vbn0 {wire_vbn_r}  $ Metal4, 141 um by 1 um between vss shields, 12.4 ohm, meandered to the far branches' length
Cvbn0 vbn0 vss {wire_vbn_c}  $ 28 fF, lumped at the slice
Rvbn1 vbn vbn1 {wire_vbn_r}  $ as Rvbn0, the far side of the ring
Cvbn1 vbn1 vss {wire_vbn_c}  $ as Cvbn0
Rvbn2 vbn vbn2 {wire_vbn_r}  $ as Rvbn1
Cvbn2 vbn2 vss {wire_vbn_c}  $ as Cvbn0
Rvbn3 vbn vbn3 {wire_vbn_r}  $ as Rvbn0
Cvbn3 vbn3 vss {wire_vbn_c}  $ as Cvbn0
.ends elk_vbn_star
