* elk_muxdrv

.subckt elk_muxdrv ph hold hsel1 hsel0 k1 k0 gp gd vdd vss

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

* held path select
XMsela seln hold sela vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMselb sela match1 selb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMselc selb match0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ static, small
XMseld seln hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMsele seln match1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMself seln match0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMselg sel seln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMselh sel seln vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small

* phase select
* The hold select is a transmission gate, so p follows ph without a gate of its own.
* gd then rises one gate after p and gp one gate after pb, which keeps the pass-on
* and pass-off edges at the same depth.
XMtgn p holdn ph vss sg13_lv_nmos w=8u l=0.13u ng=3 m=1  $ passes ph into about 60 fF
XMtgp p hold ph vdd sg13_lv_pmos w=16u l=0.13u ng=5 m=1  $ passes ph into about 60 fF
XMtghn p hold sel vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMtghp p holdn sel vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  $ static, small
XMpbn pb p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1  $ drives the pass-line gates
XMpbp pb p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1  $ drives the pass-line gates

* pass gate line
XMgpup gp pb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=11 m=1  $ gp rises in 32 ps 20-80 at typ into about 150 fF
XMgpkeep gp gd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ holds gp high until gd is up
XMgpdn1 gp gd gpa vss sg13_lv_nmos w=24u l=0.13u ng=8 m=1  $ gp falls in 28 ps, two in series
XMgpdn2 gpa pb vss vss sg13_lv_nmos w=24u l=0.13u ng=8 m=1  $ gp falls in 28 ps, two in series

* dump gate line
XMgdup gd p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 m=1  $ gd rises first on pass-off
XMgdkeep gd gp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ holds gd high until gp is up
XMgddn1 gd gp gda vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1  $ gd falls after gp is up, 45 ps
XMgddn2 gda p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1  $ gd falls after gp is up, 45 ps

.ends elk_muxdrv
