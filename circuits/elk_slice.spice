* elk_slice

.subckt elk_slice outp outn vbn arm ckp ckn hold hsel1 hsel0 k1 k0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd vss

* mux gates
Xmuxdrv arm ckp ckn hold hsel1 hsel0 k1 k0 gp gd latch latchb vdd vss elk_muxdrv

* switch drivers
Xswdrv0 c0 xp0 xn0 latch latchb vdd vss elk_swdrv
Xswdrv1 c1 xp1 xn1 latch latchb vdd vss elk_swdrv
Xswdrv2 c2 xp2 xn2 latch latchb vdd vss elk_swdrv
Xswdrv3 c3 xp3 xn3 latch latchb vdd vss elk_swdrv
Xswdrv4 c4 xp4 xn4 latch latchb vdd vss elk_swdrv
Xswdrv5 c5 xp5 xn5 latch latchb vdd vss elk_swdrv
Xswdrv6 c6 xp6 xn6 latch latchb vdd vss elk_swdrv
Xswdrv7 c7 xp7 xn7 latch latchb vdd vss elk_swdrv
Xswdrv8 c8 xp8 xn8 latch latchb vdd vss elk_swdrv
Xswdrv9 c9 xp9 xn9 latch latchb vdd vss elk_swdrv

* sources, switches and mux
Xpath outp outn gp gd vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd vss elk_path

.ends elk_slice
