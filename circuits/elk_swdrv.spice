* elk_swdrv

.subckt elk_swdrv in xp xn vdd vss

* input inverter
XPI inverse in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ keeps the load on the 1 kohm source near 30 fF
XNI inverse in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ quick fall, so xn rises early

* xn stage
XPN xn inverse vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 $ sized for the 220 fF gate of an 8-unit cell with 6 um switches, now about a quarter of that
XNN xn inverse vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ xn falls only after xp has risen

* xp stage
* The pull-down of xp is gated by xn, not by in, so xp falls only once xn is high and the gates cross above 0.8 vdd.
XPP xp in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1 $ 60 ps rise, overpowers XNP until xn falls
XNP xp xn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ weak, ratioed against XPP

.ends elk_swdrv
