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
* Two inverters delay the frame stage's sample until q of the selected stage has settled,
* which it does 130 ps ahead of the sample at slow_hot and N=4, so that frame rises about
* half a slot after the loads on either side of it.
XMfck1n clkd1 clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ delay element
XMfck1p clkd1 clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ delay element
XMfck2n clkd2 clkd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ delay element
XMfck2p clkd2 clkd1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ delay element
XMfck3n clkp clkd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ drives the three clocked gates of the frame stage
XMfck3p clkp clkd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ as fck3n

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
XMdummyn vss q3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1  $ gate area of fb, the stage input and the frame select
XMdummyp vdd q3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6 m=1  $ gate area of fb, the stage input and the frame select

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
* The stage samples q of stage N-2 on the falling clock edge, selected by the ring length
* inside its input stack. Each select device sits next to xf, so that an unselected leg
* shares no charge with it.
XMfra xfp q0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ three in series, xf rises before the next sample
XMfrb xfp len2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ static, as fra
XMfrc xfq q1 xfp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ as fra
XMfrd xfq len3 xfp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ static, as fra
XMfre xf q2 xfq vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ as fra
XMfrf xf en4 xfq vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ static, as fra
XMfrg xf len2 xfb0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ static, selects stage 0 at N=2
XMfrh xfb0 q0 xfa vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ xf falls well before the sample at slow_hot
XMfri xf len3 xfb1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ static, selects stage 1 at N=3
XMfrj xfb1 q1 xfa vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as frh
XMfrk xf en4 xfb2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ static, selects stage 2 at N=4
XMfrl xfb2 q2 xfa vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as frh
XMfrm xfa clkp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as frh
XMfrn yfa clkp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ yf rises soon after the sample
XMfro yf xf yfa vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ as frn
XMfrp yf clkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ small
XMfrq qbfa clkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ small, qbf rises only in the next slot
XMfrr qbf yf qbfa vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ as frq
XMfrs qbf yf vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ qbf falls on the timed edge
XMfrt frame qbf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ drives the clock pin and wire of the logic
XMfru frame qbf vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ fast rise on the timed edge

* load outputs
* load[k] rises three gates after the fast qb fall of stage k, 4 to 41 ps after the pass-on
* of path k at typ and slow_hot.
* A stage beyond N holds qb high, so its load stays low.
XMld0a load0a qb0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1  $ small, loads qb little
XMld0b load0a qb0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1  $ as ld0a
XMld0c load0b load0a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ taper
XMld0d load0b load0a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ taper
XMld0e load0 load0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ drives the clock pin and wire of the logic
XMld0f load0 load0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ as ld0e
XMld1a load1a qb1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1  $ as load0
XMld1b load1a qb1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1  $ as load0
XMld1c load1b load1a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as load0
XMld1d load1b load1a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ as load0
XMld1e load1 load1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as load0
XMld1f load1 load1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ as load0
XMld2a load2a qb2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1  $ as load0
XMld2b load2a qb2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1  $ as load0
XMld2c load2b load2a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as load0
XMld2d load2b load2a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ as load0
XMld2e load2 load2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as load0
XMld2f load2 load2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ as load0
XMld3a load3a qb3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1  $ as load0
XMld3b load3a qb3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1  $ as load0
XMld3c load3b load3a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  $ as load0
XMld3d load3b load3a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  $ as load0
XMld3e load3 load3b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as load0
XMld3f load3 load3b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  $ as load0

.ends elk_ring
