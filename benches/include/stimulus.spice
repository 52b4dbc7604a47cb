* elk_loom whole-circuit stimulus

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 127u
Vnsel1 nsel1 0 {vdd*nsel1v}
Vnsel0 nsel0 0 {vdd*nsel0v}
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0
Vpat1 pat1 0 {vdd*pat1v}
Vpat0 pat0 0 {vdd*pat0v}
Vrst rst_n 0 pwl(0 0 {trst} 0 {trst+40p} {vdd})

* clock through 50 ohm with 30 ps edges
Vclock clocksource 0 pulse(0 {vdd} {0.5/fs} 30p 30p {0.5/fs-30p} {1/fs})
Rclock clocksource clk 50

* line and pads
Rlinep outp vdd 50
Rlinen outn vdd 50
Cpadp outp 0 200f
Cpadn outn 0 200f

* clock pins of the logic
* A bridge input has no capacitance, so each ring output carries the routed elk_demux's
* clock pin and wire capacitance, the largest over the flow's libraries (make flow,
* frame_load_ff and load0_load_ff to load3_load_ff).
Cframe frame 0 20.4f
Cload0 load0 0 17.3f
Cload1 load1 0 19.0f
Cload2 load2 0 13.7f
Cload3 load3 0 14.9f

* logic through d_cosim
Aring [rst_n nsel1 nsel0 frame load3 load2 load1 load0 pat1 pat0]
+ [logic_rst logic_nsel1 logic_nsel0 logic_frame logic_load3 logic_load2 logic_load1 logic_load0 logic_pat1 logic_pat0]
+ ring_bridge
Alogic [logic_rst logic_nsel1 logic_nsel0 logic_frame logic_load3 logic_load2 logic_load1 logic_load0 logic_pat1 logic_pat0]
+ [
+ logic_c39 logic_c38 logic_c37 logic_c36 logic_c35 logic_c34 logic_c33 logic_c32 logic_c31 logic_c30
+ logic_c29 logic_c28 logic_c27 logic_c26 logic_c25 logic_c24 logic_c23 logic_c22 logic_c21 logic_c20
+ logic_c19 logic_c18 logic_c17 logic_c16 logic_c15 logic_c14 logic_c13 logic_c12 logic_c11 logic_c10
+ logic_c09 logic_c08 logic_c07 logic_c06 logic_c05 logic_c04 logic_c03 logic_c02 logic_c01 logic_c00
+ ] elk_logic
Acode [
+ logic_c39 logic_c38 logic_c37 logic_c36 logic_c35 logic_c34 logic_c33 logic_c32 logic_c31 logic_c30
+ logic_c29 logic_c28 logic_c27 logic_c26 logic_c25 logic_c24 logic_c23 logic_c22 logic_c21 logic_c20
+ logic_c19 logic_c18 logic_c17 logic_c16 logic_c15 logic_c14 logic_c13 logic_c12 logic_c11 logic_c10
+ logic_c09 logic_c08 logic_c07 logic_c06 logic_c05 logic_c04 logic_c03 logic_c02 logic_c01 logic_c00
+ ] [
+ drive_c39 drive_c38 drive_c37 drive_c36 drive_c35 drive_c34 drive_c33 drive_c32 drive_c31 drive_c30
+ drive_c29 drive_c28 drive_c27 drive_c26 drive_c25 drive_c24 drive_c23 drive_c22 drive_c21 drive_c20
+ drive_c19 drive_c18 drive_c17 drive_c16 drive_c15 drive_c14 drive_c13 drive_c12 drive_c11 drive_c10
+ drive_c09 drive_c08 drive_c07 drive_c06 drive_c05 drive_c04 drive_c03 drive_c02 drive_c01 drive_c00
+ ] code_bridge

.model ring_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* d_cosim output delay
* The routed elk_demux's delay from a load pin to a code pin, with the clock tree and a 5 %
* derate, from the flow bench (make flow, code_delay_slow_ns to code_delay_fast_min_ns).
* The supply picks the library. The largest delay is the default, and cosim_delay_pick=1
* takes the smallest instead.
.param cosim_delay_pick=0
.param cosim_delay_max = {vdd < 1.14 ? 0.767n : (vdd > 1.26 ? 0.342n : 0.503n)}
.param cosim_delay_min = {vdd < 1.14 ? 0.623n : (vdd > 1.26 ? 0.280n : 0.403n)}
.param cosim_delay = {cosim_delay_pick > 0.5 ? cosim_delay_min : cosim_delay_max}
.model elk_logic d_cosim(simulation="$ROOT/build/logic/elk_cosim.so" delay={cosim_delay})
.model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* standard-cell output resistance on every code line
Rcode00 drive_c00 c00 1k
Rcode01 drive_c01 c01 1k
Rcode02 drive_c02 c02 1k
Rcode03 drive_c03 c03 1k
Rcode04 drive_c04 c04 1k
Rcode05 drive_c05 c05 1k
Rcode06 drive_c06 c06 1k
Rcode07 drive_c07 c07 1k
Rcode08 drive_c08 c08 1k
Rcode09 drive_c09 c09 1k
Rcode10 drive_c10 c10 1k
Rcode11 drive_c11 c11 1k
Rcode12 drive_c12 c12 1k
Rcode13 drive_c13 c13 1k
Rcode14 drive_c14 c14 1k
Rcode15 drive_c15 c15 1k
Rcode16 drive_c16 c16 1k
Rcode17 drive_c17 c17 1k
Rcode18 drive_c18 c18 1k
Rcode19 drive_c19 c19 1k
Rcode20 drive_c20 c20 1k
Rcode21 drive_c21 c21 1k
Rcode22 drive_c22 c22 1k
Rcode23 drive_c23 c23 1k
Rcode24 drive_c24 c24 1k
Rcode25 drive_c25 c25 1k
Rcode26 drive_c26 c26 1k
Rcode27 drive_c27 c27 1k
Rcode28 drive_c28 c28 1k
Rcode29 drive_c29 c29 1k
Rcode30 drive_c30 c30 1k
Rcode31 drive_c31 c31 1k
Rcode32 drive_c32 c32 1k
Rcode33 drive_c33 c33 1k
Rcode34 drive_c34 c34 1k
Rcode35 drive_c35 c35 1k
Rcode36 drive_c36 c36 1k
Rcode37 drive_c37 c37 1k
Rcode38 drive_c38 c38 1k
Rcode39 drive_c39 c39 1k
