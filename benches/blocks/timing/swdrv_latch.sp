* elk_swdrv retiming latch, ten drivers of path 0 stepped while it passes, N=2 at 1220 MS/s

.include ../../../circuits/elk_ring.spice
.include ../../../circuits/elk_muxdrv.spice
.include ../../../circuits/elk_swdrv.spice
.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_wires.spice

* path 0 under test
Xpath outp outn gp gd vbn xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 xn9 vdd 0 elk_path

* ring and drivers
Xring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd 0 elk_ring
Xclock ckp ckn ckp0 ckp1 ckp2 ckp3 ckn0 ckn1 ckn2 ckn3 0 elk_clock_star
Xdrive0 arm0 ckp0 ckn0 hold hsel1 hsel0 0 0 gp gd latch latchb vdd 0 elk_muxdrv
Xdrive1 arm1 ckp1 ckn1 hold hsel1 hsel0 0 vdd gp1 gd1 latch1 latchb1 vdd 0 elk_muxdrv
Xdrive2 arm2 ckp2 ckn2 hold hsel1 hsel0 vdd 0 gp2 gd2 latch2 latchb2 vdd 0 elk_muxdrv
Xdrive3 arm3 ckp3 ckn3 hold hsel1 hsel0 vdd vdd gp3 gd3 latch3 latchb3 vdd 0 elk_muxdrv

* switch drivers of path 0
Xswdrv0 in0 xp0 xn0 latch latchb vdd 0 elk_swdrv
Xswdrv1 in1 xp1 xn1 latch latchb vdd 0 elk_swdrv
Xswdrv2 in2 xp2 xn2 latch latchb vdd 0 elk_swdrv
Xswdrv3 in3 xp3 xn3 latch latchb vdd 0 elk_swdrv
Xswdrv4 in4 xp4 xn4 latch latchb vdd 0 elk_swdrv
Xswdrv5 in5 xp5 xn5 latch latchb vdd 0 elk_swdrv
Xswdrv6 in6 xp6 xn6 latch latchb vdd 0 elk_swdrv
Xswdrv7 in7 xp7 xn7 latch latchb vdd 0 elk_swdrv
Xswdrv8 in8 xp8 xn8 latch latchb vdd 0 elk_swdrv
Xswdrv9 in9 xp9 xn9 latch latchb vdd 0 elk_swdrv

* mux pairs of the other paths, as in the ring deck
Vmux mux 0 {vdd}
XMpass1p mux gp1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass1n mux gp1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1p mux gd1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1n mux gd1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource1p sourcep1 0 4m
Isource1n sourcen1 0 0.19m
XMpass2p mux gp2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass2n mux gp2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2p mux gd2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2n mux gd2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource2p sourcep2 0 4m
Isource2n sourcen2 0 0.19m
XMpass3p mux gp3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass3n mux gp3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3p mux gd3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3n mux gd3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource3p sourcep3 0 4m
Isource3n sourcen3 0 0.19m
Csource1p sourcep1 0 1.5p
Csource1n sourcen1 0 1.5p
Csource2p sourcep2 0 1.5p
Csource2n sourcen2 0 1.5p
Csource3p sourcep3 0 1.5p
Csource3n sourcen3 0 1.5p

* line wires, and ten drivers' gates on the other latch pairs
Cwirep gp 0 20f
Cwired gd 0 20f
Cwirep1 gp1 0 20f
Cwired1 gd1 0 20f
Cwirep2 gp2 0 20f
Cwired2 gd2 0 20f
Cwirep3 gp3 0 20f
Cwired3 gd3 0 20f
Clatch1 latch1 0 19f
Clatchb1 latchb1 0 19f
Clatch2 latch2 0 19f
Clatchb2 latchb2 0 19f
Clatch3 latch3 0 19f
Clatchb3 latchb3 0 19f

* bias, line, back-terminations and pads
Xbias iref vbn vdd 0 elk_bias
Iref vdd iref 127u
Xload outp outn line 0 elk_load
Vline line 0 {vdd}
Rlinep outp line 50
Rlinen outn line 50
Cpadp outp 0 200f
Cpadn outn 0 200f

* supplies and pins
.param fs=1220e6 slot={1/fs}
Vdd vdd 0 {vdd}
Vclock clock 0 pulse(0 {vdd} {0.5*slot} 30p 30p {0.5*slot-30p} {slot})
Rclock clock clk 50
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 0
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0

* register inputs of the logic
Cframe frame 0 10f
Cload0 load0 0 10f
Cload1 load1 0 10f
Cload2 load2 0 10f
Cload3 load3 0 10f

* codes
* Path 0 passes in the slots opened by clock edges 5 and 7. Even drivers step early in each
* window, odd drivers late, in opposite directions, and both turn round in the second window.
* 1 kohm stands for a standard cell's output.
.param edge1={5.5*slot+15p} edge2={7.5*slot+15p}
.param early1={edge1+0.55*slot} late1={edge1+slot+50p}
.param early2={edge2+0.55*slot} late2={edge2+slot+50p}
Vearly early 0 pwl(0 0 {early1} 0 {early1+30p} {vdd} {early2} {vdd} {early2+30p} 0)
Vlate late 0 pwl(0 {vdd} {late1} {vdd} {late1+30p} 0 {late2} 0 {late2+30p} {vdd})
Rcode0 early in0 1k
Rcode1 late in1 1k
Rcode2 early in2 1k
Rcode3 late in3 1k
Rcode4 early in4 1k
Rcode5 late in5 1k
Rcode6 early in6 1k
Rcode7 late in7 1k
Rcode8 early in8 1k
Rcode9 late in9 1k

* start from two tokens, as the ring deck does
.option rshunt=1e10
.ic v(xring.q0)={vdd} v(xring.qb0)=0 v(xring.q1)=0 v(xring.qb1)={vdd} v(xring.q2)={vdd} v(xring.qb2)=0 v(xring.q3)=0 v(xring.qb3)={vdd}

.option method=gear reltol=1e-4
.save v(clk) v(vdd) v(gp) v(gd) v(latch) v(latchb) v(early) v(late)
.save v(xp0) v(xp1) v(xp2) v(xp3) v(xp4) v(xp5) v(xp6) v(xp7) v(xp8) v(xp9)
.save v(xn0) v(xn1) v(xn2) v(xn3) v(xn4) v(xn5) v(xn6) v(xn7) v(xn8) v(xn9)
.save v(xswdrv0.held) v(xswdrv1.held) v(xswdrv2.held) v(xswdrv3.held) v(xswdrv4.held)
.save v(xswdrv5.held) v(xswdrv6.held) v(xswdrv7.held) v(xswdrv8.held) v(xswdrv9.held)

.control
set noaskquit

* run two windows of path 0 and the slot after each
* Steps of 2 ps at most are fine enough for edges read to a picosecond or two, and keep the run
* under two CPU-minutes.
let slot = 1 / 1220e6
let tstop = 10.2 * slot
tran 2p $&tstop
let full = mean(v(vdd))
let half = full / 2
let low = 0.1 * full
let high = 0.9 * full
let failures = 0
let closen = vector(2)
let closep = vector(2)
let openn = vector(2)
let openp = vector(2)
let worstmove = 0
let worstsettle = 0
let leastmargin = 1
let worstdroop = 0
let heldfor = 0
let slowest = 0
let leastlead = 1
let firstcross = 1
let lastcross = 0
let lastaftergp = -1
let leastcrossmargin = 1
let leastmeet = 9

* held nodes under short names
let held0 = v(xswdrv0.held)
let held1 = v(xswdrv1.held)
let held2 = v(xswdrv2.held)
let held3 = v(xswdrv3.held)
let held4 = v(xswdrv4.held)
let held5 = v(xswdrv5.held)
let held6 = v(xswdrv6.held)
let held7 = v(xswdrv7.held)
let held8 = v(xswdrv8.held)
let held9 = v(xswdrv9.held)

let w = 0
while w < 2

  * window edges and latch pair
  let edge = (5.5 + 2 * w) * slot + 15p
  let early = edge + 0.55 * slot
  let late = edge + slot + 50p
  let gprise = -1
  let gpfall = -1
  let gpoff = -1
  let nextrise = -1
  let latchfall = -1
  let latchbrise = -1
  let latchrise = -1
  let latchbfall = -1
  meas tran gprise when v(gp)=$&half rise=1 from=$&edge
  meas tran gpfall when v(gp)=$&half fall=1 from=$&gprise
  meas tran gpoff when v(gp)=$&low fall=1 from=$&gprise
  meas tran nextrise when v(gp)=$&half rise=1 from=$&gpfall
  meas tran latchfall when v(latch)=$&half fall=1 from=$&edge
  meas tran latchbrise when v(latchb)=$&half rise=1 from=$&edge
  meas tran latchrise when v(latch)=$&half rise=1 from=$&latchfall
  meas tran latchbfall when v(latchb)=$&half fall=1 from=$&latchbrise
  if gprise < 0 | gpfall < 0 | gpoff < 0 | nextrise < 0 | latchfall < 0 | latchbrise < 0 | latchrise < 0 | latchbfall < 0
    echo latch window $&w misses an edge of gp or of the latch pair
    let failures = failures + 1
  end
  if gprise - edge > 0.6 * slot
    echo latch window $&w is not opened by its clock edge
    let failures = failures + 1
  end
  * 20-80 edges of both mux lines, which the latch clock must not slow
  let low2 = 0.2 * full
  let high8 = 0.8 * full
  foreach line gp gd
    let r20 = -1
    let r80 = -1
    let f80 = -1
    let f20 = -1
    meas tran r20 when v($line)=$&low2 rise=1 from=$&edge
    meas tran r80 when v($line)=$&high8 rise=1 from=$&edge
    meas tran f80 when v($line)=$&high8 fall=1 from=$&edge
    meas tran f20 when v($line)=$&low2 fall=1 from=$&edge
    if r20 < 0 | r80 < 0 | f80 < 0 | f20 < 0
      echo latch window $&w misses an edge of $line
      let failures = failures + 1
    end
    let rise = (r80 - r20) * 1e12
    let fall = (f20 - f80) * 1e12
    if rise > slowest
      let slowest = rise
    end
    if fall > slowest
      let slowest = fall
    end
  end

  let closed = latchbrise
  if latchfall > closed
    let closed = latchfall
  end
  let opened = latchrise
  if latchbfall < opened
    let opened = latchbfall
  end
  let closen[w] = (latchfall - gprise) * 1e12
  let closep[w] = (latchbrise - gprise) * 1e12
  let openn[w] = (latchrise - gpfall) * 1e12
  let openp[w] = (latchbfall - gpfall) * 1e12
  let window_ps = (gpfall - gprise) * 1e12
  let closen_ps = closen[w]
  let closep_ps = closep[w]
  let openn_ps = openn[w]
  let openp_ps = openp[w]
  echo latch window $&w gp high $&window_ps ps
  echo latch window $&w closes after gp rises by $&closen_ps ps on latch and $&closep_ps ps on latchb
  echo latch window $&w opens after gp falls by $&openn_ps ps on latch and $&openp_ps ps on latchb

  * The switches must hold until the latch has opened and the pass device is off.
  let still = opened
  if gpoff > still
    let still = gpoff
  end

  * codes must step while the latch is closed
  if early < closed | late > opened
    echo latch window $&w has a code step outside the closed latch
    let failures = failures + 1
  end

  * every driver still, then settled after opening
  let k = 0
  while k < 10
    let pmax = -9
    let pmin = -9
    let nmax = -9
    let nmin = -9
    meas tran pmax max v(xp$&k) from=$&gprise to=$&still
    meas tran pmin min v(xp$&k) from=$&gprise to=$&still
    meas tran nmax max v(xn$&k) from=$&gprise to=$&still
    meas tran nmin min v(xn$&k) from=$&gprise to=$&still
    if pmax < -1 | pmin < -1 | nmax < -1 | nmin < -1
      echo driver $&k window $&w has xp or xn unmeasured
      let failures = failures + 1
    end
    let move = pmax - pmin
    if nmax - nmin > move
      let move = nmax - nmin
    end
    if move > worstmove
      let worstmove = move
    end
    if move > 0.1 * full
      echo driver $&k window $&w moved before the latch opened
      let failures = failures + 1
    end

    * direction of the new code
    let rising = 0
    if k % 2 = w
      let rising = 1
    end
    let xpset = -1
    let xnset = -1
    let xpgo = -1
    let xngo = -1
    if rising
      meas tran xpgo when v(xp$&k)=$&high fall=1 from=$&opened
      meas tran xngo when v(xn$&k)=$&low rise=1 from=$&opened
      meas tran xpset when v(xp$&k)=$&low fall=1 from=$&opened
      meas tran xnset when v(xn$&k)=$&high rise=1 from=$&opened
    else
      meas tran xpgo when v(xp$&k)=$&low rise=1 from=$&opened
      meas tran xngo when v(xn$&k)=$&high fall=1 from=$&opened
      meas tran xpset when v(xp$&k)=$&high rise=1 from=$&opened
      meas tran xnset when v(xn$&k)=$&low fall=1 from=$&opened
    end
    if xpset < 0 | xnset < 0 | xpgo < 0 | xngo < 0
      echo driver $&k window $&w did not settle after the latch opened
      let failures = failures + 1
    end
    let go = xpgo
    if xngo < go
      let go = xngo
    end
    if go - gpoff < leastlead
      let leastlead = go - gpoff
    end
    let settled = xpset
    if xnset > settled
      let settled = xnset
    end
    * half-supply crossings and the level where xp meets xn
    let xpmid = -1
    let xnmid = -1
    let meet = -1
    meas tran xpmid when v(xp$&k)=$&half cross=1 from=$&opened
    meas tran xnmid when v(xn$&k)=$&half cross=1 from=$&opened
    meas tran meet when v(xp$&k)=v(xn$&k) cross=1 from=$&opened
    if xpmid < 0 | xnmid < 0 | meet < 0
      echo driver $&k window $&w has a switch crossing unmeasured
      let failures = failures + 1
    end
    let meetlevel = -9
    meas tran meetlevel find v(xp$&k) at=$&meet
    if meetlevel < -1
      echo driver $&k window $&w has its crossing level unmeasured
      let failures = failures + 1
    end
    let meetlevel = meetlevel / full
    if meetlevel < leastmeet
      let leastmeet = meetlevel
    end
    let first = xpmid
    let last = xnmid
    if xnmid < xpmid
      let first = xnmid
      let last = xpmid
    end
    if first - opened < firstcross
      let firstcross = first - opened
    end
    if last - opened > lastcross
      let lastcross = last - opened
    end
    if last - gpfall > lastaftergp
      let lastaftergp = last - gpfall
    end
    if nextrise - last < leastcrossmargin
      let leastcrossmargin = nextrise - last
    end

    let settle = settled - opened
    let margin = nextrise - settled
    if settle > worstsettle
      let worstsettle = settle
    end
    if margin < leastmargin
      let leastmargin = margin
    end

    * held node over the closed latch
    let start = closed + 30p
    let stop = opened - 30p
    let heldstart = -9
    let heldend = -9
    meas tran heldstart find held$&k at=$&start
    meas tran heldend find held$&k at=$&stop
    if heldstart < -1 | heldend < -1
      echo driver $&k window $&w has its held node unmeasured
      let failures = failures + 1
    end
    let droop = abs(heldend - heldstart)
    if droop > worstdroop
      let worstdroop = droop
    end
    let heldfor = stop - start
    let move_mv = move * 1e3
    let settle_ps = settle * 1e12
    let margin_ps = margin * 1e12
    let droop_mv = (heldend - heldstart) * 1e3
    let first_ps = (first - opened) * 1e12
    let last_ps = (last - opened) * 1e12
    echo driver $&k window $&w rising $&rising moved $&move_mv mV while held and settled $&settle_ps ps after opening and $&margin_ps ps before the next window with the held node moved by $&droop_mv mV
    echo driver $&k window $&w rising $&rising crosses half supply $&first_ps to $&last_ps ps after opening with xp meeting xn at $&meetlevel of the supply
    let k = k + 1
  end
  let w = w + 1
end

* summary
let latch_close_ps = vecmax(closep)
if vecmax(closen) > latch_close_ps
  let latch_close_ps = vecmax(closen)
end
let latch_open_ps = vecmin(openn)
if vecmin(openp) < latch_open_ps
  let latch_open_ps = vecmin(openp)
end
let moved_mv = worstmove * 1e3
let settle_ps = worstsettle * 1e12
let margin_ps = leastmargin * 1e12
let droop_mv = worstdroop * 1e3
let held_ps = heldfor * 1e12
echo latch closes at most $&latch_close_ps ps after gp rises and opens at least $&latch_open_ps ps after gp falls at half supply
let lead_ps = leastlead * 1e12
echo drivers moved at most $&moved_mv mV before the latch opened
echo drivers started to move at least $&lead_ps ps after gp fell to a tenth of the supply
echo drivers settled at most $&settle_ps ps after the latch opened and at least $&margin_ps ps before the next window
let first_ps = firstcross * 1e12
let last_ps = lastcross * 1e12
let lastgp_ps = lastaftergp * 1e12
let crossmargin_ps = leastcrossmargin * 1e12
echo drivers crossed half supply from $&first_ps to $&last_ps ps after the latch opened, the last $&lastgp_ps ps after gp fell and $&crossmargin_ps ps before the next window
echo drivers met at least $&leastmeet of the supply
echo droop of the held node at most $&droop_mv mV over $&held_ps ps
echo latch slowest mux line edge 20-80 $&slowest ps
if slowest > 35
  let failures = failures + 1
end
echo failures = $&failures
if failures > 0
  quit 1
end
.endc
.end
