* elk_path slot-end level at full rate against a quarter of the rate

.include ../../../circuits/elk_path.spice
.include ../../../circuits/elk_bias.spice
.include ../../../circuits/elk_load.spice
.include ../../../circuits/elk_swdrv.spice

* four paths on one output
* Path k passes in slot k of four. Its code inverts every frame, and neighbouring paths hold opposite codes.
Xpath0 outp outn gp0 gd0 vbn a0 a0 a0 a0 a0 a0 a0 a0 a0 a0 b0 b0 b0 b0 b0 b0 b0 b0 b0 b0 vdd vss elk_path
Xpath1 outp outn gp1 gd1 vbn a1 a1 a1 a1 a1 a1 a1 a1 a1 a1 b1 b1 b1 b1 b1 b1 b1 b1 b1 b1 vdd vss elk_path
Xpath2 outp outn gp2 gd2 vbn a2 a2 a2 a2 a2 a2 a2 a2 a2 a2 b2 b2 b2 b2 b2 b2 b2 b2 b2 b2 vdd vss elk_path
Xpath3 outp outn gp3 gd3 vbn a3 a3 a3 a3 a3 a3 a3 a3 a3 a3 b3 b3 b3 b3 b3 b3 b3 b3 b3 b3 vdd vss elk_path

* bias and load
Xbias iref vbn vdd vss elk_bias
Xload outp outn vdd vss elk_load
rbenchp vdd outp 50
rbenchn vdd outn 50
cpadp outp vss 200f
cpadn outn vss 200f

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 127u

.param fs=1880e6 slot={1/fs} frame={4/fs}

* code drivers, latches transparent
* One driver with m=10 stands for a path's ten, so all its cells switch together. The code moves
* 50 ps after the path's own slot, as a retimed code does.
vcode0 code0 0 pulse({vdd} 0 {slot+50p} 40p 40p {frame-40p} {2*frame})
vcode1 code1 0 pulse(0 {vdd} {2*slot+50p} 40p 40p {frame-40p} {2*frame})
vcode2 code2 0 pulse({vdd} 0 {3*slot+50p} 40p 40p {frame-40p} {2*frame})
vcode3 code3 0 pulse(0 {vdd} {4*slot+50p} 40p 40p {frame-40p} {2*frame})
rcode0 code0 in0 100
Xdriver0 in0 a0 b0 vdd vss vdd vss elk_swdrv m=10
rcode1 code1 in1 100
Xdriver1 in1 a1 b1 vdd vss vdd vss elk_swdrv m=10
rcode2 code2 in2 100
Xdriver2 in2 a2 b2 vdd vss vdd vss elk_swdrv m=10
rcode3 code3 in3 100
Xdriver3 in3 a3 b3 vdd vss vdd vss elk_swdrv m=10

* mux gates, make before break
* A 50-ohm source with 30 ps edges stands in for the mux driver. The gate that turns on leads by 15 ps.
vpass0 sp0 0 pulse(0 {vdd} 0 30p 30p {slot-15p} {frame})
vdump0 sd0 0 pulse({vdd} 0 15p 30p 30p {slot-45p} {frame})
vpass1 sp1 0 pulse(0 {vdd} {slot} 30p 30p {slot-15p} {frame})
vdump1 sd1 0 pulse({vdd} 0 {slot+15p} 30p 30p {slot-45p} {frame})
vpass2 sp2 0 pulse(0 {vdd} {2*slot} 30p 30p {slot-15p} {frame})
vdump2 sd2 0 pulse({vdd} 0 {2*slot+15p} 30p 30p {slot-45p} {frame})
vpass3 sp3 0 pulse(0 {vdd} {3*slot} 30p 30p {slot-15p} {frame})
vdump3 sd3 0 pulse({vdd} 0 {3*slot+15p} 30p 30p {slot-45p} {frame})
rpass0 sp0 gp0 50
rdump0 sd0 gd0 50
rpass1 sp1 gp1 50
rdump1 sd1 gd1 50
rpass2 sp2 gp2 50
rdump2 sd2 gd2 50
rpass3 sp3 gp3 50
rdump3 sd3 gd3 50

.option method=gear reltol=1e-4

.control
save v(outp) v(outn) v(xpath0.np) v(xpath0.nn) v(gp0) v(gd0)
set wr_singlescale
set wr_vecnames

* read the static levels at a quarter of the rate, third frame pair
alterparam fs=470e6
reset
tran 5p 34.1n
let out = v(outp) - v(outn)
let slot = 1/470e6
let static = vector(8)
let index = 0
repeat 8
  let at = 4*2*slot + index*slot + 0.95*slot + 15p
  meas tran reading find out at=$&at
  let static[index] = reading
  let index = index + 1
end
let lsb = vector(4)
let index = 0
repeat 4
  let lsb[index] = abs(static[index] - static[index + 4])/63
  let index = index + 1
end

* read path 0's mux source nodes at the end of both its slots
let node = vector(4)
let at = 4*2*slot + 0.95*slot + 15p
meas tran reading find v(xpath0.np) at=$&at
let node[0] = reading
meas tran reading find v(xpath0.nn) at=$&at
let node[1] = reading
let at = 4*3*slot + 0.95*slot + 15p
meas tran reading find v(xpath0.np) at=$&at
let node[2] = reading
meas tran reading find v(xpath0.nn) at=$&at
let node[3] = reading
wrdata pump_slow.dat out v(xpath0.np) v(xpath0.nn) v(gp0) v(gd0)

* run at full rate to the sixth frame pair
alterparam fs=1880e6
reset
tran 5p 26n
let out = v(outp) - v(outn)
let slot = 1/1880e6

* compare every slot with its static level at 0.6, 0.8 and 0.95 of the slot
let fraction = vector(3)
let fraction[0] = 0.6
let fraction[1] = 0.8
let fraction[2] = 0.95
let worst = vector(3)
let creep = vector(3)
let step = 0
repeat 3
  let error = vector(8)
  let index = 0
  repeat 8
    let at = 4*10*slot + index*slot + fraction[step]*slot + 15p
    meas tran reading find out at=$&at
    let error[index] = abs(reading - tran1.static[index])/tran1.lsb[index - 4*floor(index/4)]
    let index = index + 1
  end
  let worst[step] = vecmax(error)
  let shift = vector(4)
  let at = 4*10*slot + fraction[step]*slot + 15p
  meas tran reading find v(xpath0.np) at=$&at
  let shift[0] = reading - tran1.node[0]
  meas tran reading find v(xpath0.nn) at=$&at
  let shift[1] = reading - tran1.node[1]
  let at = 4*11*slot + fraction[step]*slot + 15p
  meas tran reading find v(xpath0.np) at=$&at
  let shift[2] = reading - tran1.node[2]
  meas tran reading find v(xpath0.nn) at=$&at
  let shift[3] = reading - tran1.node[3]
  let creep[step] = vecmax(abs(shift))
  let step = step + 1
end
let error_60_lsb = worst[0]
let error_80_lsb = worst[1]
let slot_end_error_lsb = worst[2]
let node_creep_80_mv = creep[1]*1e3
let node_creep_95_mv = creep[2]*1e3
let lsb_mv = tran1.lsb[0]*1e3
print lsb_mv error_60_lsb error_80_lsb slot_end_error_lsb node_creep_80_mv node_creep_95_mv
wrdata pump_fast.dat out v(xpath0.np) v(xpath0.nn) v(gp0) v(gd0)
.endc

.end
