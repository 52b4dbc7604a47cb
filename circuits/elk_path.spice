* elk_path

.subckt elk_path outp outn gp gd vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd vss

* binary source cells
XS0 drain0 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 $ unit: VDSAT 0.21 V at slow_hot, 1.1 % sigma
XS1 drain1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=2 $ two units
XS2 drain2 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=4 $ four units

* thermometer source cells
XS3 drain3 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS4 drain4 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS5 drain5 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS6 drain6 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS7 drain7 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS8 drain8 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw
XS9 drain9 vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=8 $ eight units, one mismatch draw

* switch pairs
XP0 np xp0 drain0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ 1.5 um a unit: 146 mV drop, 66 mV source margin at slow_hot
XN0 nn xn0 drain0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ 1.5 um a unit: 146 mV drop, 66 mV source margin at slow_hot
XP1 np xp1 drain1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2 $ scaled with the cell
XN1 nn xn1 drain1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2 $ scaled with the cell
XP2 np xp2 drain2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4 $ scaled with the cell
XN2 nn xn2 drain2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4 $ scaled with the cell
XP3 np xp3 drain3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN3 nn xn3 drain3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP4 np xp4 drain4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN4 nn xn4 drain4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP5 np xp5 drain5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN5 nn xn5 drain5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP6 np xp6 drain6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN6 nn xn6 drain6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP7 np xp7 drain7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN7 nn xn7 drain7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP8 np xp8 drain8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN8 nn xn8 drain8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XP9 np xp9 drain9 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell
XN9 nn xn9 drain9 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 $ scaled with the cell

* mux pairs
XPASSP outp gp np vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ VGS 0.714 V at full scale, slow_cold
XDUMPP vdd gd np vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ matches the pass device, so np holds at handover
XPASSN outn gp nn vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ VGS 0.714 V at full scale, slow_cold
XDUMPN vdd gd nn vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ matches the pass device, so nn holds at handover

* cross-coupled copies of the pass devices, always off
* The pass device's interleaved drain and source fingers couple np into outp and nn into outn
* (16 fF extracted), and a dumped path's code step swings np and nn by 0.3 V late in the next
* slot. An off copy on the opposite output makes that coupling common-mode.
XNEUTP outn vss np vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ same fingers as XPASSP, gate held off
XNEUTN outp vss nn vss sg13_lv_nmos w=140u l=0.13u ng=14 m=1 $ same fingers as XPASSN, gate held off

* keep-alive sources
* Each mux source node draws a few units even when its side carries no signal current, so
* the gate edges cannot pump it. They sit in the dummy ring of the unit array.
XKAP np vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=2 $ two units, 135 uA: the node settles before 0.7 of a slot at slow_hot
XKAN nn vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 m=2 $ two units, 135 uA: the node settles before 0.7 of a slot at slow_hot

.ends elk_path
