* elk_ring

.subckt elk_ring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd vss

* clock receiver
XMrcvn clkn clk vss vss sg13_lv_nmos w=16u l=0.13u ng=5 m=1  $ clkn falls 25 ps after clk into 24 clocked gates
XMrcvp clkn clk vdd vdd sg13_lv_pmos w=32u l=0.13u ng=11 m=1  $ symmetric edges on clkn

* mux line clocks
* ckp is a pulse of three gate delays from each rising clock edge, and ckn its inverse one
* gate later, so that every handover is make-before-break. Only the ckp rise and the ckn fall
* time the mux lines. The enable latches open when the pulse ends rather than at the falling
* clock edge, which gives the ring's enables more time before the next edge.
* hold forces ckp high and ckn low, which leaves each mux line to its static enable.
XMhldn holdn hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMhldp holdn hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpw1n pw1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ pulse width, three gates
XMpw1p pw1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ pulse width
XMpw2n pw2 pw1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ pulse width
XMpw2p pw2 pw1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1  $ pulse width
XMpw3n pw3 pw2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ drives the pulse gate
XMpw3p pw3 pw2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ drives the pulse gate
XMckra ckr clk ckra vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1  $ fast fall on the timed edge, two in series
XMckrb ckra pw3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1  $ ends the pulse, two in series
XMckrc ckr clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1  $ untimed rise
XMckrd ckr pw3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ ends the pulse
XMckpa ckp ckr ckpa vss sg13_lv_nmos w=20u l=0.13u ng=7 m=1  $ ckp falls early, which opens the enable latches
XMckpb ckpa holdn vss vss sg13_lv_nmos w=20u l=0.13u ng=7 m=1  $ static, in series
XMckpc ckp ckr vdd vdd sg13_lv_pmos w=40u l=0.13u ng=14 m=1  $ ckp rises in 25 ps into about 200 fF
XMckpd ckp holdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMckna ckn ckp vss vss sg13_lv_nmos w=16u l=0.13u ng=5 m=1  $ one gate after ckp, falls in 25 ps into about 250 fF
XMcknb ckn ckp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=11 m=1  $ rises one gate after ckp falls

* frame clock
* Five inversions delay the frame clock by 100 to 200 ps, because d0 settles later than
* half a slot at slow_hot and the frame stage must not sample it early.
XMfck1n clkd1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck1p clkd1 clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck2n clkd2 clkd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck2p clkd2 clkd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck3n clkd3 clkd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck3p clkd3 clkd2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck4n clkd4 clkd3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck4p clkd4 clkd3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ minimum, delay element
XMfck5n clkp clkd4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives the three clocked gates of the frame stage
XMfck5p clkp clkd4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives the three clocked gates of the frame stage

* ring length decode
XMlen2a len2 nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen2b len2 nsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen2c len2s nsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen2d len2 nsel0 len2s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen3a len3 len2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen3b len3 nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen3c len3s len2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen3d len3 nsel1 len3s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen4a len4n nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMlen4b len4n nsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
* The enables of stages 2 and 3 are stiff, because the input stacks couple into them
* and a soft enable moved those two stages by 0.7 ps.
XMen3a en3 len2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ stiff enable
XMen3b en3 len2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ stiff enable
XMen4a en4 len4n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ stiff enable
XMen4b en4 len4n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ stiff enable

* token feedback
XMfb1 d0 q0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  $ d0 falls within the slot at slow_hot
XMfb2 d0 q1 d0a vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  $ as fb1
XMfb3 d0a en3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  $ as fb1
XMfb4 d0 q2 d0b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  $ as fb1
XMfb5 d0b en4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  $ as fb1
XMfb6 d0c q0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ three in series, d0 rises within half a slot
XMfb7 d0e q1 d0c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as fb6
XMfb8 d0e en3 d0c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as fb6
XMfb9 d0 q2 d0e vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as fb6
XMfb10 d0 en4 d0e vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as fb6

* stage 0
* The input stage pulls x up only while y is low, so an input that falls during
* evaluation cannot disturb y. Without it the stages fed from q ran 2 ps late.
XM0a x0c d0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ x settles in the second half slot
XM0b x0c vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ enable, tied to vdd so the four stages match
XM0c x0 y0 x0c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ blocks the pull-up while y is high
XM0d x0 d0 x0a vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ x settled at the edge, its residue sets skew
XM0e x0a clkn x0b vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as above
XM0f x0b vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as above
XM0g y0a clkn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ y rises in 45 ps at typ
XM0h y0 x0 y0a vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as above
XM0i y0 clkn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ y discharged early in the second half
XM0j qb0a clkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ qb rises on pass-off, two in series
XM0k qb0 y0 qb0a vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as above
XM0l qb0 y0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ qb falls on pass-on
XM0m q0 qb0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ q feeds the next stage, d0 and the loads
XM0n q0 qb0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1  $ as above

* stage 1
XM1a x1c q0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM1b x1c vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ enable, tied to vdd so the four stages match
XM1c x1 y1 x1c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM1d x1 q0 x1a vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM1e x1a clkn x1b vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM1f x1b vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM1g y1a clkn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM1h y1 x1 y1a vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM1i y1 clkn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM1j qb1a clkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM1k qb1 y1 qb1a vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM1l qb1 y1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM1m q1 qb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM1n q1 qb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1  $ as stage 0

* stage 2
XM2a x2c q1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM2b x2c en3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ enable of the ring length, as stage 0
XM2c x2 y2 x2c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM2d x2 q1 x2a vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM2e x2a clkn x2b vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM2f x2b en3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM2g y2a clkn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM2h y2 x2 y2a vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM2i y2 clkn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM2j qb2a clkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM2k qb2 y2 qb2a vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM2l qb2 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM2m q2 qb2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM2n q2 qb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1  $ as stage 0

* stage 3
XM3a x3c q2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM3b x3c en4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ enable of the ring length, as stage 0
XM3c x3 y3 x3c vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM3d x3 q2 x3a vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM3e x3a clkn x3b vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM3f x3b en4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as stage 0
XM3g y3a clkn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM3h y3 x3 y3a vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as stage 0
XM3i y3 clkn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM3j qb3a clkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM3k qb3 y3 qb3a vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as stage 0
XM3l qb3 y3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM3m q3 qb3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ as stage 0
XM3n q3 qb3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1  $ as stage 0

* q3 has no stage or feedback to drive, so it gets their gate area as dummy load
XMdummyn vss q3 vss vss sg13_lv_nmos w=10u l=0.13u ng=3 m=1  $ gate area of fb and the stage input
XMdummyp vdd q3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ gate area of fb and the stage input

* path enables
* Path k samples the input of ring stage k, so its mux window opens on the same clock edge
* as ring phase k and frame and load keep their place against it. Each is taken from qb,
* which settles about 50 ps before q. arm0 is the q of the last stage in use rather than d0,
* because the NOR of d0 rises on the slow qb edge through three pMOS in series.
XMarm0a arm0 qb1 arm0s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ q of the last stage in use, taken from qb
XMarm0b arm0 en3 arm0s vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ static, stage 1 is last only at N=2
XMarm0c arm0s qb2 arm0t vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ as arm0a
XMarm0d arm0s len3n arm0t vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ static, stage 2 is last only at N=3
XMarm0e arm0t qb3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ as arm0a
XMarm0f arm0t len4n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ static, stage 3 is last only at N=4
XMarm0g arm0u qb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ arm0 rises on the fast qb fall
XMarm0h arm0 en3 arm0u vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMarm0i arm0v qb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as arm0g
XMarm0j arm0 len3n arm0v vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMarm0k arm0w qb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as arm0g
XMarm0l arm0 len4n arm0w vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMarm0m len3n len3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMarm0n len3n len3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMarm1a arm1 qb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ drives one latch input and wire
XMarm1b arm1 qb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1  $ drives one latch input and wire
XMarm2a arm2 qb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ low unless N is 3 or 4
XMarm2b arm2 len2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static
XMarm2c arm2s len2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMarm2d arm2 qb1 arm2s vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ two in series
XMarm3a arm3 qb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ low unless N is 4
XMarm3b arm3 len4n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static
XMarm3c arm3s len4n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMarm3d arm3 qb2 arm3s vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ two in series
Carm0 arm0 vss 5f  $ estimated wire to the driver
Carm1 arm1 vss 5f  $ estimated wire to the driver
Carm2 arm2 vss 5f  $ estimated wire to the driver
Carm3 arm3 vss 5f  $ estimated wire to the driver

* frame stage
XMfra xf d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ small, samples once a frame
XMfrb xf d0 xfa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ small
XMfrc xfa clkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ small
XMfrd yfa clkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ small
XMfre yf xf yfa vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ small
XMfrf yf clkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ small
XMfrg qbfa clkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ small
XMfrh qbf yf qbfa vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ small
XMfri qbf yf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ small
XMfrj frame qbf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives 10 fF of register input
XMfrk frame qbf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives 10 fF of register input

* load outputs
XMld0a load0n q1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld0b load0n q1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld0c load0 load0n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives 10 fF
XMld0d load0 load0n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives 10 fF
XMld1a load1n q2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld1b load1n q0 load1s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ wrap term, times load1 at N=2, where the codes have one slot
XMld1c load1s len2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ static, wide so the series pair pulls down like XMld1a
XMld1d load1t q2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld1e load1n q0 load1t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ wrap term, not timed
XMld1f load1n len2 load1t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ static, small
XMld1g load1 load1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives 10 fF
XMld1h load1 load1n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives 10 fF
XMld2a load2n q3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld2b load2n q0 load2s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ wrap term, times load2 at N=3
XMld2c load2s len3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ static, wide so the series pair pulls down like XMld2a
XMld2d load2t q3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1  $ gate area equal to the q0 load terms
XMld2e load2n q0 load2t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ wrap term, not timed
XMld2f load2n len3 load2t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ static, small
XMld2g load2 load2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives 10 fF
XMld2h load2 load2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives 10 fF
XMld3a load3n q0 load3s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ wrap term, not timed
XMld3b load3s en4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMld3c load3n q0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ wrap term, not timed
XMld3d load3n en4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMld3e load3 load3n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives 10 fF
XMld3f load3 load3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ drives 10 fF

.ends elk_ring
