* elk_demux cosim smoke

.param slot={1/1880e6}
.param start=2n
.param edge=10p
.csparam half={vdd/2}
.csparam slot={slot}
.csparam start={start}

* Ring stand-in at N=4
* Each pulse crosses vdd/2 at the middle of its edge. load[k] rises at the end
* of slot k, and frame in the middle of slot 3.
Vrst rst_n 0 pwl(0 0 1n 0 {1n+edge} {vdd})
Vnsel1 nsel1 0 {vdd}
Vnsel0 nsel0 0 0
Vpat1 pat1 0 {vdd}
Vpat0 pat0 0 {vdd}
Vframe frame 0 pulse(0 {vdd} {start+3.5*slot-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
Vload0 load0 0 pulse(0 {vdd} {start+1*slot-edge/2} {edge} {edge} {slot-edge} {4*slot})
Vload1 load1 0 pulse(0 {vdd} {start+2*slot-edge/2} {edge} {edge} {slot-edge} {4*slot})
Vload2 load2 0 pulse(0 {vdd} {start+3*slot-edge/2} {edge} {edge} {slot-edge} {4*slot})
Vload3 load3 0 pulse(0 {vdd} {start+4*slot-edge/2} {edge} {edge} {slot-edge} {4*slot})

* Logic
Aring [rst_n nsel1 nsel0 frame load3 load2 load1 load0 pat1 pat0]
+ [logic_rst_n logic_nsel1 logic_nsel0 logic_frame logic_load3 logic_load2 logic_load1 logic_load0 logic_pat1 logic_pat0]
+ ring_bridge
Alogic [logic_rst_n logic_nsel1 logic_nsel0 logic_frame logic_load3 logic_load2 logic_load1 logic_load0 logic_pat1 logic_pat0]
+ [
+ logic_code39 logic_code38 logic_code37 logic_code36 logic_code35 logic_code34 logic_code33 logic_code32 logic_code31 logic_code30
+ logic_code29 logic_code28 logic_code27 logic_code26 logic_code25 logic_code24 logic_code23 logic_code22 logic_code21 logic_code20
+ logic_code19 logic_code18 logic_code17 logic_code16 logic_code15 logic_code14 logic_code13 logic_code12 logic_code11 logic_code10
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+ ] elk_logic
Acode [
+ logic_code39 logic_code38 logic_code37 logic_code36 logic_code35 logic_code34 logic_code33 logic_code32 logic_code31 logic_code30
+ logic_code29 logic_code28 logic_code27 logic_code26 logic_code25 logic_code24 logic_code23 logic_code22 logic_code21 logic_code20
+ logic_code19 logic_code18 logic_code17 logic_code16 logic_code15 logic_code14 logic_code13 logic_code12 logic_code11 logic_code10
+ logic_code9 logic_code8 logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+ ] [
+ drive39 drive38 drive37 drive36 drive35 drive34 drive33 drive32 drive31 drive30
+ drive29 drive28 drive27 drive26 drive25 drive24 drive23 drive22 drive21 drive20
+ drive19 drive18 drive17 drive16 drive15 drive14 drive13 drive12 drive11 drive10
+ drive9 drive8 drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0
+ ] code_bridge

.model ring_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* The default output delay of 1 ns would move a path's switches into its own slot at N=2.
.model elk_logic d_cosim(simulation="$ROOT/build/logic/elk_cosim.so" delay=0.3n)
.model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* Code lines
* 1 kohm stands for a standard cell's output, and 2 fF is an estimated elk_swdrv input.
* Path 0
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k
Rcode4 drive4 code4 1k
Rcode5 drive5 code5 1k
Rcode6 drive6 code6 1k
Rcode7 drive7 code7 1k
Rcode8 drive8 code8 1k
Rcode9 drive9 code9 1k
Ccode0 code0 0 2f
Ccode1 code1 0 2f
Ccode2 code2 0 2f
Ccode3 code3 0 2f
Ccode4 code4 0 2f
Ccode5 code5 0 2f
Ccode6 code6 0 2f
Ccode7 code7 0 2f
Ccode8 code8 0 2f
Ccode9 code9 0 2f
* Path 1
Rcode10 drive10 code10 1k
Rcode11 drive11 code11 1k
Rcode12 drive12 code12 1k
Rcode13 drive13 code13 1k
Rcode14 drive14 code14 1k
Rcode15 drive15 code15 1k
Rcode16 drive16 code16 1k
Rcode17 drive17 code17 1k
Rcode18 drive18 code18 1k
Rcode19 drive19 code19 1k
Ccode10 code10 0 2f
Ccode11 code11 0 2f
Ccode12 code12 0 2f
Ccode13 code13 0 2f
Ccode14 code14 0 2f
Ccode15 code15 0 2f
Ccode16 code16 0 2f
Ccode17 code17 0 2f
Ccode18 code18 0 2f
Ccode19 code19 0 2f
* Path 2
Rcode20 drive20 code20 1k
Rcode21 drive21 code21 1k
Rcode22 drive22 code22 1k
Rcode23 drive23 code23 1k
Rcode24 drive24 code24 1k
Rcode25 drive25 code25 1k
Rcode26 drive26 code26 1k
Rcode27 drive27 code27 1k
Rcode28 drive28 code28 1k
Rcode29 drive29 code29 1k
Ccode20 code20 0 2f
Ccode21 code21 0 2f
Ccode22 code22 0 2f
Ccode23 code23 0 2f
Ccode24 code24 0 2f
Ccode25 code25 0 2f
Ccode26 code26 0 2f
Ccode27 code27 0 2f
Ccode28 code28 0 2f
Ccode29 code29 0 2f
* Path 3
Rcode30 drive30 code30 1k
Rcode31 drive31 code31 1k
Rcode32 drive32 code32 1k
Rcode33 drive33 code33 1k
Rcode34 drive34 code34 1k
Rcode35 drive35 code35 1k
Rcode36 drive36 code36 1k
Rcode37 drive37 code37 1k
Rcode38 drive38 code38 1k
Rcode39 drive39 code39 1k
Ccode30 code30 0 2f
Ccode31 code31 0 2f
Ccode32 code32 0 2f
Ccode33 code33 0 2f
Ccode34 code34 0 2f
Ccode35 code35 0 2f
Ccode36 code36 0 2f
Ccode37 code37 0 2f
Ccode38 code38 0 2f
Ccode39 code39 0 2f

.save v(frame) v(load0) v(load1) v(load2) v(load3)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
+ v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27) v(code28) v(code29)
+ v(code30) v(code31) v(code32) v(code33) v(code34) v(code35) v(code36) v(code37) v(code38) v(code39)

.control
echo smoke: transient of 17 frames at N=4, ramp pattern
tran 5p 42n 0 5p
linearize
let step = 5p
let frame_period = 4*slot

* Check every bit after its load edge
* Load edge m of path k takes frame m-1, whose sample k is ramp code 4*(m-1)+k.
echo smoke: codes read 0.45 ns after the load edge of each path
echo smoke: frame  path0 path1 path2 path3  (expected 4f to 4f+3, mod 64)
let bit_errors = 0
let row = vector(4)
let m = 1
while m le 17
  let k = 0
  while k lt 4
    let index = floor((start + (k + 1 + 4*m)*slot + 0.45n)/step + 0.5)
    let sample = 4*(m - 1) + k
    let value = sample - 64*floor(sample/64)
    let read = 0
    let weight = 1
    let b = 0
    while b lt 10
      let node = 10*k + b
      set name = code$&node
      let trace = $name
      let level = trace[index] gt half
      if b lt 3
        let expected = floor(value/weight) - 2*floor(value/(2*weight))
        let read = read + weight*level
        let weight = 2*weight
      else
        let expected = floor(value/8) gt b - 3
        let read = read + 8*level
      end
      if level ne expected
        let bit_errors = bit_errors + 1
      end
      let b = b + 1
    end
    let row[k] = read
    let k = k + 1
  end
  let f = m - 1
  let path0 = row[0]
  let path1 = row[1]
  let path2 = row[2]
  let path3 = row[3]
  echo smoke: $&f $&path0 $&path1 $&path2 $&path3
  let m = m + 1
end

* Check when each code bit moves
* Every edge must land 0.30 to 0.36 ns after its own path's load edge.
let last = length(time) - 1
let before = last - 1
let moment = time[1,$&last]
let edges = 0
let window_errors = 0
let earliest = 1
let latest = 0
let node = 0
while node lt 40
  let k = floor(node/10)
  set name = code$&node
  let level = $name gt half
  let moved = (level[1,$&last] ne level[0,$&before]) * (moment gt start)
  let phase = moment - start - (k + 1)*slot
  let phase = phase - frame_period*floor(phase/frame_period)
  let edges = edges + mean(moved)*length(moved)
  let window_errors = window_errors + mean(moved*((phase lt 0.30n) + (phase gt 0.36n)))*length(moved)
  let earliest = min(earliest, vecmin(moved*phase + (1 - moved)))
  let latest = max(latest, vecmax(moved*phase))
  let node = node + 1
end

* Measure each path's delay from its load edge
* The 4-unit bit of path k first rises on load edge 2.
meas tran delay_path0 trig v(load0) val=$&half rise=3 targ v(code2) val=$&half rise=1
meas tran delay_path1 trig v(load1) val=$&half rise=3 targ v(code12) val=$&half rise=1
meas tran delay_path2 trig v(load2) val=$&half rise=3 targ v(code22) val=$&half rise=1
meas tran delay_path3 trig v(load3) val=$&half rise=3 targ v(code32) val=$&half rise=1

* Report
let delay_path0_ns = delay_path0/1n
let delay_path1_ns = delay_path1/1n
let delay_path2_ns = delay_path2/1n
let delay_path3_ns = delay_path3/1n
let delay_errors = 0
let k = 0
while k lt 4
  set name = delay_path$&k
  if ($name lt 0.30n) + ($name gt 0.36n)
    let delay_errors = delay_errors + 1
  end
  let k = k + 1
end
let edge_earliest_ns = earliest/1n
let edge_latest_ns = latest/1n
echo bit_errors = $&bit_errors
echo code_edges = $&edges
echo window_errors = $&window_errors
echo edge_earliest_ns = $&edge_earliest_ns
echo edge_latest_ns = $&edge_latest_ns
echo delay_path0_ns = $&delay_path0_ns
echo delay_path1_ns = $&delay_path1_ns
echo delay_path2_ns = $&delay_path2_ns
echo delay_path3_ns = $&delay_path3_ns
if bit_errors + window_errors + delay_errors gt 0
  echo smoke: FAIL
  quit 1
end
echo smoke: PASS
.endc

.end
