* elk_ring and four elk_muxdrv, N=3 at 1580 MHz, from two tokens

.include ../../../circuits/elk_ring.spice
.include ../../../circuits/elk_muxdrv.spice

* ring and drivers
Xring clk nsel1 nsel0 ph0 ph1 ph2 ph3 frame load0 load1 load2 load3 vdd 0 elk_ring
Xdrive0 ph0 hold hsel1 hsel0 0 0 gp0 gd0 vdd 0 elk_muxdrv
Xdrive1 ph1 hold hsel1 hsel0 0 vdd gp1 gd1 vdd 0 elk_muxdrv
Xdrive2 ph2 hold hsel1 hsel0 vdd 0 gp2 gd2 vdd 0 elk_muxdrv
Xdrive3 ph3 hold hsel1 hsel0 vdd vdd gp3 gd3 vdd 0 elk_muxdrv

* supplies and pins
* Vdd feeds the ring and the drivers alone, the mux pairs draw from Vdump and Vout.
Vdd vdd 0 {vdd}
Vdump dump 0 {vdd}
Vout out 0 1.0
Vclock clock 0 pulse(0 {vdd} 316.46p 30p 30p 286.46p 632.91p)
Rclock clock clk 50
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 {vdd}
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0

* register inputs of the logic
Cframe frame 0 10f
Cload0 load0 0 10f
Cload1 load1 0 10f
Cload2 load2 0 10f
Cload3 load3 0 10f

* mux pairs of each path
* Each pass drain reaches out through its own zero-volt source, which reads the path current.
Vpass0 out pass0 0
XMpass0p pass0 gp0 sourcep0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMpass0n out gp0 sourcen0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump0p dump gd0 sourcep0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump0n dump gd0 sourcen0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
Isource0p sourcep0 0 4m
Isource0n sourcen0 0 0.25m
Cwirep0 gp0 0 15f
Cwired0 gd0 0 15f
Vpass1 out pass1 0
XMpass1p pass1 gp1 sourcep1 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMpass1n out gp1 sourcen1 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump1p dump gd1 sourcep1 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump1n dump gd1 sourcen1 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
Isource1p sourcep1 0 4m
Isource1n sourcen1 0 0.25m
Cwirep1 gp1 0 15f
Cwired1 gd1 0 15f
Vpass2 out pass2 0
XMpass2p pass2 gp2 sourcep2 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMpass2n out gp2 sourcen2 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump2p dump gd2 sourcep2 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump2n dump gd2 sourcen2 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
Isource2p sourcep2 0 4m
Isource2n sourcen2 0 0.25m
Cwirep2 gp2 0 15f
Cwired2 gd2 0 15f
Vpass3 out pass3 0
XMpass3p pass3 gp3 sourcep3 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMpass3n out gp3 sourcen3 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump3p dump gd3 sourcep3 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMdump3n dump gd3 sourcen3 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
Isource3p sourcep3 0 4m
Isource3n sourcen3 0 0.25m
Cwirep3 gp3 0 15f
Cwired3 gd3 0 15f

* start state
* The clock starts low, so the stages hold qb and only q and qb need a start value.
.ic v(xring.q0)={vdd} v(xring.qb0)=0 v(xring.q1)=0 v(xring.qb1)={vdd} v(xring.q2)={vdd} v(xring.qb2)=0 v(xring.q3)=0 v(xring.qb3)={vdd}

.option method=gear reltol=1e-4
.tran 0.5p 10.4430n

.control
set noaskquit
run
let half = mean(v(vdd)) / 2
let period = 6.329114e-10
let n = 3
let failures = 0

* find the edge that hands the token to path 0
let window = 3.164557e-10 + 5 * period
let clock1 = 0
let q0rise = 0
meas tran clock1 when v(clk)=$&half rise=1
meas tran q0rise when v(xring.q0)=$&half rise=1 from=$&window
if q0rise = 0
  let failures = failures + 1
end
let edge = floor((q0rise - clock1) / period)
let launch = clock1 + edge * period
let frameend = launch + n * period
echo "measuring from clock edge $&edge"

* clock to output of stage 0
let qbfall = 0
let qrise = 0
let phrise = 0
meas tran qbfall when v(xring.qb0)=$&half fall=1 from=$&launch
meas tran qrise when v(xring.q0)=$&half rise=1 from=$&launch
meas tran phrise when v(ph0)=$&half rise=1 from=$&launch
if qbfall * qrise * phrise = 0
  let failures = failures + 1
end
let clock_to_qb_ps = (qbfall - launch) * 1e12
let clock_to_q_ps = (qrise - launch) * 1e12
let clock_to_ph_ps = (phrise - launch) * 1e12
print clock_to_qb_ps clock_to_q_ps clock_to_ph_ps

* delays of every active path
let onmax = 0
let onmin = 1
let offmax = 0
let offmin = 1
let k = 0
while k < n
  let start = launch + k * period
  let stop = start + period
  let gpon = 0
  let gpoff = 0
  let gdon = 0
  let gdoff = 0
  let ion = 0
  let ioff = 0
  meas tran gpon when v(gp$&k)=$&half rise=1 from=$&start
  meas tran gpoff when v(gp$&k)=$&half fall=1 from=$&stop
  meas tran gdon when v(gd$&k)=$&half fall=1 from=$&start
  meas tran gdoff when v(gd$&k)=$&half rise=1 from=$&stop
  meas tran ion when i(vpass$&k)=2m rise=1 from=$&start
  meas tran ioff when i(vpass$&k)=2m fall=1 from=$&stop
  if gpon * gpoff * gdon * gdoff * ion * ioff = 0
    let failures = failures + 1
  end
  let on = (gpon - start) * 1e12
  let off = (gpoff - stop) * 1e12
  let passon = (ion - start) * 1e12
  let passoff = (ioff - stop) * 1e12
  let mbbon = (gdon - gpon) * 1e12
  let mbboff = (gpoff - gdoff) * 1e12
  echo gp_on_ps_$&k = $&on
  echo gp_off_ps_$&k = $&off
  echo pass_on_ps_$&k = $&passon
  echo pass_off_ps_$&k = $&passoff
  echo mbb_on_ps_$&k = $&mbbon
  echo mbb_off_ps_$&k = $&mbboff
  if on > onmax
    let onmax = on
  end
  if on < onmin * 1e12
    let onmin = on / 1e12
  end
  if off > offmax
    let offmax = off
  end
  if off < offmin * 1e12
    let offmin = off / 1e12
  end
  let k = k + 1
end
let gp_on_spread_ps = onmax - onmin * 1e12
let gp_off_spread_ps = offmax - offmin * 1e12
print gp_on_spread_ps gp_off_spread_ps

* edges and handover of path 0
let start = launch
let stop = launch + period
let low = half * 0.4
let high = half * 1.6
meas tran r20 when v(gp0)=$&low rise=1 from=$&start
meas tran r80 when v(gp0)=$&high rise=1 from=$&start
meas tran f80 when v(gp0)=$&high fall=1 from=$&stop
meas tran f20 when v(gp0)=$&low fall=1 from=$&stop
meas tran gdlow when v(gd0)=$&low fall=1 from=$&start
meas tran gplow when v(gp0)=$&low fall=1 from=$&stop
let gp_rise_ps = (r80 - r20) * 1e12
let gp_fall_ps = (f20 - f80) * 1e12
let handover_on_ps = (gdlow - start) * 1e12
let handover_off_ps = (gplow - stop) * 1e12
print gp_rise_ps gp_fall_ps handover_on_ps handover_off_ps
meas tran source_min_v min v(sourcep0) from=$&start to=$&frameend

* one path at a time and in order, sampled mid-slot
let errors = 0
let s = 0
while s < 2 * n
  let t = launch + s * period + onmax / 1e12 + period / 2
  let k = 0
  while k < 4
    meas tran level find v(gp$&k) at=$&t
    let want = 0
    if k = s % n
      let want = 1
    end
    if (level > half) ne want
      let errors = errors + 1
    end
    let k = k + 1
  end
  let s = s + 1
end
let onehot_errors = errors
print onehot_errors

* frame and load edges against the slots
let slotlast = launch + (n - 1) * period
let framerise = 0
let framefall = 0
meas tran framerise when v(frame)=$&half rise=1 from=$&slotlast
meas tran framefall when v(frame)=$&half fall=1 from=$&framerise
if framerise * framefall = 0
  let failures = failures + 1
end
let frame_rise_ps = (framerise - slotlast) * 1e12
let frame_fall_ps = (framefall - slotlast - period) * 1e12
print frame_rise_ps frame_fall_ps
let gap = period
let k = 0
while k < 4
  let slotend = launch + (k + 1) * period
  if k < n
    let from = slotend - period / 2
    let loadrise = 0
    let loadfall = 0
    meas tran loadrise when v(load$&k)=$&half rise=1 from=$&from
    meas tran loadfall when v(load$&k)=$&half fall=1 from=$&loadrise
    if loadrise * loadfall = 0
      let failures = failures + 1
    end
    let rise = (loadrise - slotend) * 1e12
    let fall = (loadfall - slotend - period) * 1e12
    echo load_rise_ps_$&k = $&rise
    echo load_fall_ps_$&k = $&fall
    foreach edgetime loadrise loadfall
      let apart = abs($edgetime - framerise)
      if apart < gap
        let gap = apart
      end
      let apart = abs($edgetime - framefall)
      if apart < gap
        let gap = apart
      end
    end
  else
    meas tran loadhigh max v(load$&k) from=$&launch to=$&frameend
    meas tran gphigh max v(gp$&k) from=$&launch to=$&frameend
    echo idle_load_max_v_$&k = $&loadhigh
    echo idle_gp_max_v_$&k = $&gphigh
  end
  let k = k + 1
end
let load_frame_gap_ps = gap * 1e12
print load_frame_gap_ps

* supply current of ring and drivers over two frames
let stopi = launch + 2 * n * period
meas tran iavg avg i(vdd) from=$&launch to=$&stopi
let idd_ma = -iavg * 1e3
print idd_ma

print failures
.endc
.end
