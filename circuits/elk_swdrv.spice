* elk_swdrv

.subckt elk_swdrv in xp xn latch latchb vdd vss

* retiming latch
* held keeps the code on the driver's own gates while the path passes, at most one window,
* so it has no keeper.
XTN held latch in vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 $ widest that keeps ten gates and the wire within 40 fF on latch
XTP held latchb in vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 $ as XTN, on latchb

* input inverter
XPI inverse held vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1 $ small, because held charges through the gate
XNI inverse held vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1 $ quick fall, so xn rises early

* xn stage
XPN xn inverse vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 $ sized for the 220 fF gate of an 8-unit cell with 6 um switches, now about a quarter of that
XNN xn inverse vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1 $ xn falls only after xp has risen, lightens inverse

* xp stage
* The pull-down of xp is gated by xn, not by held, so xp falls only once xn is high and the gates cross near 0.8 vdd or above.
XPP xp held vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1 $ 60 ps rise, overpowers XNP until xn falls
XNP xp xn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ weak, ratioed against XPP

.ends elk_swdrv
