* elk_muxdrv

.subckt elk_muxdrv arm ckp ckn hold hsel1 hsel0 k1 k0 gp gd latch latchb vdd vss

* hold inverse
XMholdn holdn hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMholdp holdn hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small

* path match, bit 1
XMinv1n hn1 hsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMinv1p hn1 hsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpass1n match1 hsel1 k1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpass1p match1 hn1 k1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMflip1n match1 k1 hsel1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMflip1p match1 k1 hn1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small

* path match, bit 0
XMinv0n hn0 hsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMinv0p hn0 hsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpass0n match0 hsel0 k0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpass0p match0 hn0 k0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMflip0n match0 k0 hsel0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMflip0p match0 k0 hn0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small

* held path select, low on the selected path
XMsela seln hold sela vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate
XMselb sela match1 selb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate
XMselc selb match0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate
XMseld seln hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate
XMsele seln match1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate
XMself seln match0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ static, drives ma through the hold gate

* enable latch, open while ckp is low
* The nMOS half is clocked by ckn, which rises one gate after ckp falls. At the rising edge
* ckn falls after ckp rises, which is safe because arm moves only a ring delay later.
XMfwa maa arm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ ma settles within 50 ps at slow_hot
XMfwb ma ckp maa vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as above
XMfwc ma ckn mab vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as above
XMfwd mab arm vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ as above
XMfba mac a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ keeps ma while ckp is high, weak so that hold wins
XMfbb ma ckn mac vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ as above
XMfbc ma ckp mad vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ as above
XMfbd mad a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ as above

* held select onto the latch
* hold keeps ckp high, so the latch is closed and only its weak feedback opposes seln.
XMhtn ma hold seln vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ static, stronger than the feedback
XMhtp ma holdn seln vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ static, stronger than the feedback

* line enables
* a drives the enable gates of the pass stage, ab those of the dump stage.
XMan a ma vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ a settles within 30 ps into 50 fF
XMap a ma vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ as above
XMabn ab a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1  $ ab settles one gate after a
XMabp ab a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ as above

* pass line, set to a while ckp is high, then held from its own level while ckn is high
* Pass-on fires on ckp through the nMOS stack, pass-off on the ckn fall through the pMOS stack.
* Three inverters taper to the line, so that the shared clock lines see small gates.
XMpsa xp ckp xpa vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ fires pass-on, wide for matching
XMpsb xpa a vss vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ on through the edge
XMpsc xp ckn xpb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ holds xp low while gp is high
XMpsd xpb gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as above
XMpse xpc ckp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ holds xp high while ckp is low, small for the falling-edge gap
XMpsf xpc a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ on through pass-off
XMpsg xp ckn xpc vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ fires pass-off, wide for matching
XMpsh xp gp xpc vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ holds xp high while gp is low
XMp1n xp1 xp vss vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ taper, fan-out of about 2.5
XMp1p xp1 xp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ taper
XMp2n xp2 xp1 vss vss sg13_lv_nmos w=20u l=0.13u ng=7 m=1  $ taper
XMp2p xp2 xp1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=14 m=1  $ taper
XMgpn gp xp2 vss vss sg13_lv_nmos w=48u l=0.13u ng=16 m=1  $ gp falls 20-80 in 35 ps at slow_hot into two 140 um gates
XMgpp gp xp2 vdd vdd sg13_lv_pmos w=112u l=0.13u ng=38 m=1  $ gp rises 20-80 in 35 ps at slow_hot

* dump line, the same stage on ab
* Dump-on fires on ckp with the incoming pass-on, dump-off on the ckn fall with the outgoing pass-off.
XMdma xd ckp xda vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ fires dump-on, as the pass stage
XMdmb xda ab vss vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ as the pass stage
XMdmc xd ckn xdb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as the pass stage
XMdmd xdb gd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ as the pass stage
XMdme xdc ckp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  $ as the pass stage
XMdmf xdc ab vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ as the pass stage
XMdmg xd ckn xdc vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ fires dump-off, as the pass stage
XMdmh xd gd xdc vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ as the pass stage
XMd1n xd1 xd vss vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ as the pass stage
XMd1p xd1 xd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ as the pass stage
XMd2n xd2 xd1 vss vss sg13_lv_nmos w=20u l=0.13u ng=7 m=1  $ as the pass stage
XMd2p xd2 xd1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=14 m=1  $ as the pass stage
XMgdn gd xd2 vss vss sg13_lv_nmos w=48u l=0.13u ng=16 m=1  $ as gp
XMgdp gd xd2 vdd vdd sg13_lv_pmos w=112u l=0.13u ng=38 m=1  $ as gp

* latch clock of the switch drivers
* latchb is a NOR of gd and hold, and latch its inverse. Taken from a taper node, the clock
* loaded the pass line's stages and not the dump line's, which moved gp against gd by enough
* to put the next handover into the settle reading at slow_hot. gd carries the 140 um dump
* gates, so the NOR's input adds about 2 % to it. gd rises on the ckp edge that closes the
* window, one gate before gp falls, so the latch opens about as gp falls. hold keeps every
* latch transparent.
XMlba latchb gd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  $ opens the pMOS halves as gd rises
XMlbb latchb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMlbc latchbs hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ static, in series
XMlbd latchb gd latchbs vdd sg13_lv_pmos w=8u l=0.13u ng=3 m=1  $ closes the pMOS halves as gd falls
XMltn latch latchb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1  $ latch follows one gate later, into about 40 fF
XMltp latch latchb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ opens the nMOS halves

* The latch pair runs about 100 um across both groups of five switch drivers beside the block,
* at 0.2 fF/um.
Clatch latch vss 20f  $ estimated wire to the switch drivers
Clatchb latchb vss 20f  $ estimated wire to the switch drivers

.ends elk_muxdrv
