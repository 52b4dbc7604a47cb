* elk_ring and four elk_muxdrv into 140 um mux pairs, N=4 at 1880 MS/s, edge spread over seeds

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

* top-level branches, as in elk_dac, equal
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

* start from one token
.option rshunt=1e10
.ic v(xring.q0)={vdd} v(xring.qb0)=0 v(xring.q1)=0 v(xring.qb1)={vdd} v(xring.q2)=0 v(xring.qb2)={vdd} v(xring.q3)=0 v(xring.qb3)={vdd}

.option method=gear reltol=1e-4
.save v(clk) v(vdd) v(gp0) v(gp1) v(gp2) v(gp3) v(gd0) v(gd1) v(gd2) v(gd3) i(vpass0) i(vpass1) i(vpass2) i(vpass3)

.control
set noaskquit
setplot const
let period = 5.319149e-10
let runs = seeds
if runs < 1
  let runs = 1
end
let edges = vector(24 * runs)
let failures = 0
let r = 0
while r < runs

  * draw the mismatch of this seed
  * The netlist sets no seed of its own, so setseed and mc_source give a fresh,
  * repeatable draw for each run.
  if seeds > 0
    let seed = r + 1
    setseed $&seed
    mc_source
  end
  tran 0.5p 8n
  let half = mean(v(vdd)) / 2

  * edge that opens path 0
  let window = 6 * const.period
  meas tran clock1 when v(clk)=$&half rise=1
  meas tran gp0rise when v(gp0)=$&half rise=1 from=$&window
  let edge = floor((gp0rise - clock1) / const.period)
  let launch = clock1 + edge * const.period

  * both lines and the path current of every path, against their clock edges
  let k = 0
  while k < 4
    let start = launch + k * const.period
    let stop = start + const.period
    let from = start - 20p
    let to = stop - 20p
    meas tran gpon when v(gp$&k)=$&half rise=1 from=$&from
    meas tran gdoff when v(gd$&k)=$&half fall=1 from=$&from
    meas tran gpoff when v(gp$&k)=$&half fall=1 from=$&to
    meas tran gdon when v(gd$&k)=$&half rise=1 from=$&to
    meas tran ion when i(vpass$&k)=2m rise=1 from=$&from
    meas tran ioff when i(vpass$&k)=2m fall=1 from=$&to
    let base = 24 * const.r + 6 * k
    let const.edges[base] = (gpon - start) * 1e12
    let const.edges[base + 1] = (gdoff - start) * 1e12
    let const.edges[base + 2] = (gpoff - stop) * 1e12
    let const.edges[base + 3] = (gdon - stop) * 1e12
    let const.edges[base + 4] = (ion - start) * 1e12
    let const.edges[base + 5] = (ioff - stop) * 1e12
    let k = k + 1
  end
  let const.r = const.r + 1
end

* spread of each edge over the seeds, and against the mean of the four paths
setplot const
let names = vector(6)
let worst = 0
let worstpair = 0
let j = 0
while j < 6
  let k = 0
  while k < 4
    let sum = 0
    let sumsq = 0
    let dsum = 0
    let dsumsq = 0
    let r = 0
    while r < runs
      let x = edges[24 * r + 6 * k + j]
      let mean4 = (edges[24 * r + j] + edges[24 * r + 6 + j] + edges[24 * r + 12 + j] + edges[24 * r + 18 + j]) / 4
      let sum = sum + x
      let sumsq = sumsq + x * x
      let dsum = dsum + x - mean4
      let dsumsq = dsumsq + (x - mean4) * (x - mean4)
      let r = r + 1
    end
    let mean = sum / runs
    let sigma = 0
    let dsigma = 0
    if runs > 1
      let sigma = sqrt(abs(sumsq - runs * mean * mean) / (runs - 1))
      let dsigma = sqrt(abs(dsumsq - dsum * dsum / runs) / (runs - 1))
    end
    if j < 4
      if sigma > worst
        let worst = sigma
      end
      if dsigma > worstpair
        let worstpair = dsigma
      end
    end
    echo edge $&j path $&k mean $&mean ps sigma $&sigma ps against the path mean $&dsigma ps
    let k = k + 1
  end
  let j = j + 1
end
echo edges 0 to 5: gp on, gd off, gp off, gd on, path current on, path current off

* systematic skew of the first run
let skew = 0
let j = 0
while j < 6
  let lo = edges[j]
  let hi = edges[j]
  let k = 1
  while k < 4
    if edges[6 * k + j] < lo
      let lo = edges[6 * k + j]
    end
    if edges[6 * k + j] > hi
      let hi = edges[6 * k + j]
    end
    let k = k + 1
  end
  echo edge $&j skew over paths $&hi - $&lo ps
  if j < 4
    if hi - lo > skew
      let skew = hi - lo
    end
  end
  let j = j + 1
end
let line_sigma_ps = worst
let line_sigma_pair_ps = worstpair
let line_skew_ps = skew
print line_sigma_ps line_sigma_pair_ps line_skew_ps
.endc
.end
