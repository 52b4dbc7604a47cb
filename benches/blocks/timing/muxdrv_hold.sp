* elk_muxdrv hold override and transparent latches, each hsel value with the clock running at N=4, held high and held low

.include ../../../circuits/elk_ring.spice
.include ../../../circuits/elk_muxdrv.spice

* ring and drivers
Xring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd 0 elk_ring
Xdrive0 arm0 ckp ckn hold hsel1 hsel0 0 0 gp0 gd0 latch0 latchb0 vdd 0 elk_muxdrv
Xdrive1 arm1 ckp ckn hold hsel1 hsel0 0 vdd gp1 gd1 latch1 latchb1 vdd 0 elk_muxdrv
Xdrive2 arm2 ckp ckn hold hsel1 hsel0 vdd 0 gp2 gd2 latch2 latchb2 vdd 0 elk_muxdrv
Xdrive3 arm3 ckp ckn hold hsel1 hsel0 vdd vdd gp3 gd3 latch3 latchb3 vdd 0 elk_muxdrv

* supplies and pins
* Vdd feeds the ring and the drivers alone, the mux pairs draw from Vdump and Vout.
Vdd vdd 0 {vdd}
Vdump dump 0 {vdd}
Vout out 0 1.0
.param clocklow=0
Vclock clock 0 pulse({clocklow} {vdd} 265.96p 30p 30p 235.96p 531.91p)
Rclock clock clk 50
Vnsel1 nsel1 0 {vdd}
Vnsel0 nsel0 0 0
Vhold hold 0 {vdd}
Vhsel1 hsel1 0 pwl(0 0 10638.3p 0 10688.3p 0 21276.6p 0 21326.6p {vdd} 31914.9p {vdd} 31964.9p {vdd})
Vhsel0 hsel0 0 pwl(0 0 10638.3p 0 10688.3p {vdd} 21276.6p {vdd} 21326.6p 0 31914.9p 0 31964.9p {vdd})

* register inputs of the logic
Cframe frame 0 10f
Cload0 load0 0 10f
Cload1 load1 0 10f
Cload2 load2 0 10f
Cload3 load3 0 10f

* mux pairs of each path
* Each pass drain reaches out through its own zero-volt source, which reads the path current.
Vpass0 out pass0 0
XMpass0p pass0 gp0 sourcep0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass0n out gp0 sourcen0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump0p dump gd0 sourcep0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump0n dump gd0 sourcen0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource0p sourcep0 0 4m
Isource0n sourcen0 0 0.25m
Cwirep0 gp0 0 20f
Cwired0 gd0 0 20f
Vpass1 out pass1 0
XMpass1p pass1 gp1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass1n out gp1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1p dump gd1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1n dump gd1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource1p sourcep1 0 4m
Isource1n sourcen1 0 0.25m
Cwirep1 gp1 0 20f
Cwired1 gd1 0 20f
Vpass2 out pass2 0
XMpass2p pass2 gp2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass2n out gp2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2p dump gd2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2n dump gd2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource2p sourcep2 0 4m
Isource2n sourcen2 0 0.25m
Cwirep2 gp2 0 20f
Cwired2 gd2 0 20f
Vpass3 out pass3 0
XMpass3p pass3 gp3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass3n out gp3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3p dump gd3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3n dump gd3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource3p sourcep3 0 4m
Isource3n sourcen3 0 0.25m
Cwirep3 gp3 0 20f
Cwired3 gd3 0 20f

* gates of ten switch drivers on each latch pair
Clatch0 latch0 0 19f
Clatchb0 latchb0 0 19f
Clatch1 latch1 0 19f
Clatchb1 latchb1 0 19f
Clatch2 latch2 0 19f
Clatchb2 latchb2 0 19f
Clatch3 latch3 0 19f
Clatchb3 latchb3 0 19f

* hsel steps through 0, 1, 2 and 3, twenty slots each
* The select logic is small and static and needs a few nanoseconds at slow corners,
* so each value is checked from the fourteenth slot on.

* start state
.option rshunt=1e10
.ic v(xring.q0)={vdd} v(xring.qb0)=0 v(xring.q1)=0 v(xring.qb1)={vdd} v(xring.q2)=0 v(xring.qb2)={vdd} v(xring.q3)=0 v(xring.qb3)={vdd}

.option method=gear reltol=1e-4
.tran 0.5p 42.5532n

.control
set noaskquit
run
let half = mean(v(vdd)) / 2
let errors = 0
let failures = 0
let c = 0
while c < 4
  let from = (20 * c + 14) * 5.319149e-10
  let to = (20 * c + 20) * 5.319149e-10
  let k = 0
  while k < 4
    let gpmin = -9
    let gpmax = -9
    let gdmin = -9
    let gdmax = -9
    meas tran gpmin min v(gp$&k) from=$&from to=$&to
    meas tran gpmax max v(gp$&k) from=$&from to=$&to
    meas tran gdmin min v(gd$&k) from=$&from to=$&to
    meas tran gdmax max v(gd$&k) from=$&from to=$&to
    let latchmin = -9
    let latchbmax = -9
    meas tran latchmin min v(latch$&k) from=$&from to=$&to
    meas tran latchbmax max v(latchb$&k) from=$&from to=$&to
    if gpmin + gpmax + gdmin + gdmax < -1 | latchmin < -1 | latchbmax < -1
      let failures = failures + 1
    end

    * every latch transparent in hold
    if latchmin < 1.8 * half
      let errors = errors + 1
    end
    if latchbmax > 0.2 * half
      let errors = errors + 1
    end
    if k = c
      if gpmin < 1.8 * half
        let errors = errors + 1
      end
      if gdmax > 0.2 * half
        let errors = errors + 1
      end
    else
      if gpmax > 0.2 * half
        let errors = errors + 1
      end
      if gdmin < 1.8 * half
        let errors = errors + 1
      end
    end
    echo hsel $&c path $&k gp $&gpmin to $&gpmax gd $&gdmin to $&gdmax latch down to $&latchmin latchb up to $&latchbmax
    let k = k + 1
  end
  let c = c + 1
end
echo hold_errors = $&errors
echo failures = $&failures

* clock stopped high, then low, at DC
setplot const
let dcerrors = 0
foreach level high low
  if $level = high
    alterparam clocklow={vdd}
  else
    alterparam clocklow=0
  end
  reset
  op
  let full = v(vdd)
  let k = 0
  while k < 4
    let gp = v(gp$&k)
    let gd = v(gd$&k)
    let latch = v(latch$&k)
    let latchb = v(latchb$&k)
    echo clock $level path $&k gp $&gp gd $&gd latch $&latch latchb $&latchb
    if latch < 0.9 * full
      let const.dcerrors = const.dcerrors + 1
    end
    if latchb > 0.1 * full
      let const.dcerrors = const.dcerrors + 1
    end
    if k = 0
      if gp < 0.9 * full
        let const.dcerrors = const.dcerrors + 1
      end
      if gd > 0.1 * full
        let const.dcerrors = const.dcerrors + 1
      end
    else
      if gp > 0.1 * full
        let const.dcerrors = const.dcerrors + 1
      end
      if gd < 0.9 * full
        let const.dcerrors = const.dcerrors + 1
      end
    end
    let k = k + 1
  end
end
setplot const
echo dc_hold_errors = $&dcerrors
.endc
.end
