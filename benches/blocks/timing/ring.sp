* elk_ring and four elk_muxdrv into 140 um mux pairs, N=4, 3 and 2 at their plan clocks

.include ../../../circuits/elk_ring.spice
.include ../../../circuits/elk_muxdrv.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_wires.spice

* ring and drivers
Xring clk hold nsel1 nsel0 arm0 arm1 arm2 arm3 ckp ckn frame load0 load1 load2 load3 vdd 0 elk_ring
Xdrive0 arm0 ckp0 ckn0 hold hsel1 hsel0 0 0 gp0 gd0 latch0 latchb0 vdd 0 elk_muxdrv
Xdrive1 arm1 ckp1 ckn1 hold hsel1 hsel0 0 vdd gp1 gd1 latch1 latchb1 vdd 0 elk_muxdrv
Xdrive2 arm2 ckp2 ckn2 hold hsel1 hsel0 vdd 0 gp2 gd2 latch2 latchb2 vdd 0 elk_muxdrv
Xdrive3 arm3 ckp3 ckn3 hold hsel1 hsel0 vdd vdd gp3 gd3 latch3 latchb3 vdd 0 elk_muxdrv

* latch clock pairs, ten switch drivers each
Clatch0 latch0 0 40f
Clatchb0 latchb0 0 40f
Clatch1 latch1 0 40f
Clatchb1 latchb1 0 40f
Clatch2 latch2 0 40f
Clatchb2 latchb2 0 40f
Clatch3 latch3 0 40f
Clatchb3 latchb3 0 40f

* top-level branches, as in elk_dac
Xclock ckp ckn ckp0 ckp1 ckp2 ckp3 ckn0 ckn1 ckn2 ckn3 0 elk_clock_star
Xoutput outp outn outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 0 elk_output_star

* supplies and pins
* Vdd feeds the ring and the drivers alone, the mux pairs draw from Vdump and the line.
.param fs=1880e6 nsel1v=1 nsel0v=0
Vdd vdd 0 {vdd}
Vdump dump 0 {vdd}
Vline line 0 {vdd}
Vclock clock 0 pulse(0 {vdd} {0.5/fs} 30p 30p {0.5/fs-30p} {1/fs})
Rclock clock clk 50
Vnsel1 nsel1 0 {vdd*nsel1v}
Vnsel0 nsel0 0 {vdd*nsel0v}
Vhold hold 0 0
Vhsel1 hsel1 0 0
Vhsel0 hsel0 0 0

* clock pins of the logic
* The routed elk_demux's clock pin and wire capacitance, from the flow bench (make flow).
Cframe frame 0 20.4f
Cload0 load0 0 17.3f
Cload1 load1 0 19.0f
Cload2 load2 0 13.7f
Cload3 load3 0 14.9f

* line, back-terminations and pads
Xload outp outn line 0 elk_load
Rlinep outp line 50
Rlinen outn line 50
Cpadp outp 0 200f
Cpadn outn 0 200f

* mux pairs of each path, full scale on the p side and a keep-alive current on the n side
* Each pass drain reaches its output branch through its own zero-volt source, which reads the path current.
Vpass0 outp0 pass0 0
XMpass0p pass0 gp0 sourcep0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass0n outn0 gp0 sourcen0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump0p dump gd0 sourcep0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump0n dump gd0 sourcen0 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource0p sourcep0 0 4m
Isource0n sourcen0 0 0.19m
Csource0p sourcep0 0 1.5p
Csource0n sourcen0 0 1.5p
Cwirep0 gp0 0 20f
Cwired0 gd0 0 20f
Vpass1 outp1 pass1 0
XMpass1p pass1 gp1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass1n outn1 gp1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1p dump gd1 sourcep1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump1n dump gd1 sourcen1 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource1p sourcep1 0 4m
Isource1n sourcen1 0 0.19m
Csource1p sourcep1 0 1.5p
Csource1n sourcen1 0 1.5p
Cwirep1 gp1 0 20f
Cwired1 gd1 0 20f
Vpass2 outp2 pass2 0
XMpass2p pass2 gp2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass2n outn2 gp2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2p dump gd2 sourcep2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump2n dump gd2 sourcen2 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource2p sourcep2 0 4m
Isource2n sourcen2 0 0.19m
Csource2p sourcep2 0 1.5p
Csource2n sourcen2 0 1.5p
Cwirep2 gp2 0 20f
Cwired2 gd2 0 20f
Vpass3 outp3 pass3 0
XMpass3p pass3 gp3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMpass3n outn3 gp3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3p dump gd3 sourcep3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
XMdump3n dump gd3 sourcen3 0 sg13_lv_nmos w=140u l=0.13u ng=14 m=1
Isource3p sourcep3 0 4m
Isource3n sourcen3 0 0.19m
Csource3p sourcep3 0 1.5p
Csource3n sourcen3 0 1.5p
Cwirep3 gp3 0 20f
Cwired3 gd3 0 20f

* start from two tokens, as the whole-circuit benches do
.option rshunt=1e10
.ic v(xring.q0)={vdd} v(xring.qb0)=0 v(xring.q1)=0 v(xring.qb1)={vdd} v(xring.q2)={vdd} v(xring.qb2)=0 v(xring.q3)=0 v(xring.qb3)={vdd}

.option method=gear reltol=1e-4
.save v(xring.xf) v(xring.clkp)
.save v(clk) v(vdd) v(ckp) v(ckn) v(frame) v(load0) v(load1) v(load2) v(load3) v(outp) v(outn) i(vdd)
.save v(gp0) v(gp1) v(gp2) v(gp3) v(gd0) v(gd1) v(gd2) v(gd3) i(vpass0) i(vpass1) i(vpass2) i(vpass3)
.save v(xdrive0.a) v(xdrive1.a) v(xdrive2.a) v(xdrive3.a) v(xdrive0.ab) v(xdrive1.ab) v(xdrive2.ab) v(xdrive3.ab)

.control
set noaskquit
setplot const
let failures = 0

* scale the clock branch of path 0 when run.sh sets a stretch
if $?stretch
  alterparam wire_clock_stretch=$stretch
  echo clock branch of path 0 scaled by $stretch
end

foreach n 4 3 2

  * set the mode
  if $n = 4
    alterparam fs=1880e6
    set slot = 5.319149e-10
    alterparam nsel1v=1
    alterparam nsel0v=0
  end
  if $n = 3
    alterparam fs=1580e6
    set slot = 6.329114e-10
    alterparam nsel1v=0
    alterparam nsel0v=1
  end
  if $n = 2
    alterparam fs=1220e6
    set slot = 8.196721e-10
    alterparam nsel1v=0
    alterparam nsel0v=0
  end
  reset
  let tstop = (5 * $n + 8) * $slot
  tran 0.5p $&tstop
  let period = $slot
  let n = $n
  let half = mean(v(vdd)) / 2
  let low = 0.4 * half
  let high = 1.6 * half
  echo "mode N=$n, slot $&period"

  * find the clock edge that opens path 0
  let window = (2 * n + 4) * period
  let clock1 = 0
  let gp0rise = 0
  meas tran clock1 when v(clk)=$&half rise=1
  meas tran gp0rise when v(gp0)=$&half rise=1 from=$&window
  if gp0rise = 0
    let const.failures = const.failures + 1
  end
  let edge = floor((gp0rise - clock1) / period)
  let launch = clock1 + edge * period
  let frameend = launch + n * period

  * enables under short names
  let en0 = v(xdrive0.a)
  let en1 = v(xdrive1.a)
  let en2 = v(xdrive2.a)
  let en3 = v(xdrive3.a)
  let enb0 = v(xdrive0.ab)
  let enb1 = v(xdrive1.ab)
  let enb2 = v(xdrive2.ab)
  let enb3 = v(xdrive3.ab)

  * line edges of every active path against their clock edges
  let skews = vector(6)
  let lo = vector(6) * 0 + 1e6
  let hi = vector(6) * 0 - 1e6
  let slowest = 0
  let times = vector(24) * 0
  let k = 0
  while k < n
    let start = launch + k * period
    let stop = start + period
    let from = start - 20p
    let to = stop - 20p
    let e = vector(6)
    meas tran gpon when v(gp$&k)=$&half rise=1 from=$&from
    meas tran gdoff when v(gd$&k)=$&half fall=1 from=$&from
    meas tran gpoff when v(gp$&k)=$&half fall=1 from=$&to
    meas tran gdon when v(gd$&k)=$&half rise=1 from=$&to
    meas tran ion when i(vpass$&k)=2m rise=1 from=$&from
    meas tran ioff when i(vpass$&k)=2m fall=1 from=$&to
    let e[0] = (gpon - start) * 1e12
    let e[1] = (gdoff - start) * 1e12
    let e[2] = (gpoff - stop) * 1e12
    let e[3] = (gdon - stop) * 1e12
    let e[4] = (ion - start) * 1e12
    let e[5] = (ioff - stop) * 1e12
    let j = 0
    while j < 6
      let times[6 * k + j] = e[j]
      if e[j] < 0
        let const.failures = const.failures + 1
      end
      if e[j] < lo[j]
        let lo[j] = e[j]
      end
      if e[j] > hi[j]
        let hi[j] = e[j]
      end
      let j = j + 1
    end
    let gpon_ps = e[0]
    let gdoff_ps = e[1]
    let gpoff_ps = e[2]
    let gdon_ps = e[3]
    let ion_ps = e[4]
    let ioff_ps = e[5]
    let mbb_on_ps = e[1] - e[0]
    let mbb_off_ps = e[2] - e[3]
    echo n$&n path $&k gp_on $&gpon_ps gd_off $&gdoff_ps gp_off $&gpoff_ps gd_on $&gdon_ps i_on $&ion_ps i_off $&ioff_ps mbb_on $&mbb_on_ps mbb_off $&mbb_off_ps
    if mbb_on_ps < 0
      let const.failures = const.failures + 1
    end
    if mbb_off_ps < 0
      let const.failures = const.failures + 1
    end

    * 20-80 edges of both lines
    foreach line gp gd
      meas tran r20 when v($line$&k)=$&low rise=1 from=$&from
      meas tran r80 when v($line$&k)=$&high rise=1 from=$&from
      meas tran f80 when v($line$&k)=$&high fall=1 from=$&from
      meas tran f20 when v($line$&k)=$&low fall=1 from=$&from
      let rise = (r80 - r20) * 1e12
      let fall = (f20 - f80) * 1e12
      if rise > slowest
        let slowest = rise
      end
      if fall > slowest
        let slowest = fall
      end
    end

    * enable settled against the edges it serves
    foreach line en enb
      let before = start - period
      meas tran aset when $line$&k=$&half cross=1 from=$&before
      meas tran aclr when $line$&k=$&half cross=1 from=$&start
      let margin = (start - aset) / period
      let margin2 = (stop - aclr) / period
      if margin2 < margin
        let margin = margin2
      end
      echo n$&n path $&k $line settles $&margin slot before its edge
      if margin < 0.25
        let const.failures = const.failures + 1
      end
    end
    let k = k + 1
  end
  let skew = hi - lo

  * each line edge of every path against the mean of the active paths
  let means = vector(4) * 0
  let k = 0
  while k < n
    let means = means + times[6 * k, 6 * k + 3] / n
    let k = k + 1
  end
  let k = 0
  while k < n
    let offset = times[6 * k, 6 * k + 3] - means
    let gpon_ps = offset[0]
    let gdoff_ps = offset[1]
    let gpoff_ps = offset[2]
    let gdon_ps = offset[3]
    echo n$&n path $&k against the mean gp_on $&gpon_ps gd_off $&gdoff_ps gp_off $&gpoff_ps gd_on $&gdon_ps ps
    let k = k + 1
  end
  let skew_gp_on_ps = skew[0]
  let skew_gd_off_ps = skew[1]
  let skew_gp_off_ps = skew[2]
  let skew_gd_on_ps = skew[3]
  let skew_i_on_ps = skew[4]
  let skew_i_off_ps = skew[5]
  echo n$&n skew gp_on $&skew_gp_on_ps gd_off $&skew_gd_off_ps gp_off $&skew_gp_off_ps gd_on $&skew_gd_on_ps i_on $&skew_i_on_ps i_off $&skew_i_off_ps
  echo n$&n slowest line edge 20-80 $&slowest ps
  if slowest > 35
    let const.failures = const.failures + 1
  end

  * line current and output at the handovers, code 63 on every path
  let from = launch + period - 100p
  let to = launch + n * period + 200p
  let iline = i(vpass0) + i(vpass1) + i(vpass2) + i(vpass3)
  let vout = v(outp) - v(outn)
  meas tran imin min iline from=$&from to=$&to
  meas tran imax max iline from=$&from to=$&to
  meas tran vmax max vout from=$&from to=$&to
  meas tran vmin min vout from=$&from to=$&to
  let dip_ua = (4m - imin) * 1e6
  let bump_ua = (imax - 4m) * 1e6
  let vdip_mv = (vmax - vmin) * 1e3
  echo n$&n line current 4 mA less $&dip_ua uA, more $&bump_ua uA, output moves $&vdip_mv mV

  * one path at a time, mid-slot, and idle lines held
  let errors = 0
  let s = 0
  while s < 2 * n
    let t = launch + s * period + 0.75 * period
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
  let const.failures = const.failures + errors
  let floatmax = 0
  let k = 0
  while k < 4
    let from = launch + (k + 1) * period + 0.6 * period
    let to = launch + (k + n) * period - 50p
    if k >= n
      let from = launch
      let to = launch + 2 * n * period
    end
    meas tran gplevel max v(gp$&k) from=$&from to=$&to
    if gplevel > floatmax
      let floatmax = gplevel
    end
    let k = k + 1
  end
  echo n$&n one-hot errors $&errors, highest off pass line $&floatmax V

  * loads against the windows they open
  let loads = vector(4) * 0
  let lagmin = 1e6
  let lagmax = -1e6
  let k = 0
  while k < n
    let opening = launch + k * period + times[6 * k] * 1e-12
    let from = opening - period / 2
    let loadrise = 0
    meas tran loadrise when v(load$&k)=$&half rise=1 from=$&from
    if loadrise < from
      let const.failures = const.failures + 1
    end
    let loads[k] = loadrise
    let lag = (loadrise - opening) * 1e12
    if lag < lagmin
      let lagmin = lag
    end
    if lag > lagmax
      let lagmax = lag
    end
    echo n$&n load$&k rises $&lag ps after its window opens
    if abs(lag) > 50
      let const.failures = const.failures + 1
    end
    let k = k + 1
  end
  let lagspread = lagmax - lagmin
  echo n$&n load lag $&lagmin to $&lagmax ps, spread $&lagspread ps

  * frame between the loads of slots N-2 and N-1
  let from = launch + (n - 2.5) * period
  let framerise = 0
  let framefall = 0
  meas tran framerise when v(frame)=$&half rise=1 from=$&from
  meas tran framefall when v(frame)=$&half fall=1 from=$&framerise
  if framerise < from
    let const.failures = const.failures + 1
  end
  if framefall < framerise
    let const.failures = const.failures + 1
  end
  let early = loads[n - 2]
  let late = loads[n - 1]
  let middle = (early + late) / 2
  let frame_ps = (framerise - middle) * 1e12
  let frame_high = (framefall - framerise) / period
  let frame_gap = (framerise - early) / period
  let gap_late = (late - framerise) / period
  if gap_late < frame_gap
    let frame_gap = gap_late
  end
  echo n$&n frame rises $&frame_ps ps after the middle of its loads, $&frame_gap slot from the nearest, high for $&frame_high slot
  if frame_gap < 0.4
    let const.failures = const.failures + 1
  end

  * frame stage input settled ahead of its sample
  let from = framerise - period
  let xffall = 0
  let clkpfall = 0
  meas tran xffall when v(xring.xf)=$&half fall=1 from=$&from
  meas tran clkpfall when v(xring.clkp)=$&half fall=1 from=$&xffall
  if xffall < from
    let const.failures = const.failures + 1
  end
  let sample_ps = (clkpfall - xffall) * 1e12
  echo n$&n frame stage input settles $&sample_ps ps before its sample
  if sample_ps < 40
    let const.failures = const.failures + 1
  end

  * transfers of the logic, in slots, from the edges above
  let k = 0
  while k < n - 1
    let length = (loads[k] + n * period - framerise) / period
    echo n$&n transfer frame to rank to load$&k $&length slot
    let k = k + 1
  end
  let length = (loads[0] + n * period - framerise) / period
  echo n$&n transfer frame to last entry to shadow on load0 $&length slot
  let last = n - 1
  let length = (loads[n - 1] - loads[0]) / period
  echo n$&n transfer shadow on load0 to load$&last $&length slot
  let prior = n - 2
  let length = (framerise - loads[n - 2]) / period
  echo n$&n rank read on load$&prior ahead of frame $&length slot

  * supply current of ring and drivers over two frames
  let stopi = launch + 2 * n * period
  meas tran iavg avg i(vdd) from=$&launch to=$&stopi
  let idd_ma = -iavg * 1e3
  echo n$&n supply $&idd_ma mA
end
setplot const
print failures
.endc
.end
