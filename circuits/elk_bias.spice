* elk_bias

.subckt elk_bias iref vbn vdd vss

* replica stack
XMUX iref vdd top vss sg13_lv_nmos w=4.44u l=0.13u ng=1 m=1 $ pass device scaled by 2/63
XSWITCH top vdd bottom vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2 $ switch of a two-unit cell
XSOURCE bottom vbn vss vss sg13_lv_nmos w=16.5u l=1u ng=2 m=2 $ two units, 16.5/16 wide: the full-rate full scale lost its pumped lift with the retimed driver

* gate line
* The stack top and the gate line are one net at DC. A wide rppd joins them, because a 0.5 um one stalled DC sweeps with mismatch.
XLINK iref vbn vss rppd w=1u l=1u b=0 $ 330 ohm, carries no DC current
XDECOUPLE vbn vss cap_cmim w=120u l=120u $ 21.6 pF: with the latch a dumped path's code step lands in the next slot, and 5.4 pF left its kick at 0.54 LSB at slow_hot

.ends elk_bias
