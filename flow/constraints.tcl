# elk_demux clocks and budgets

# The calling SDC sets nsel, paths and slot (ns) for the ring clocks, and port_paths
# and port_slot for the mode whose budgets hold at the ports.
set period [expr {$paths * $slot}]

# ring clocks
# frame rises in the middle of slot N-1 and is high for one slot. load[k] rises at
# the end of slot k and is high for one slot, so load[N-1] rises as slot 0 begins.
create_clock -name frame -period $period \
  -waveform [list [expr {($paths - 0.5) * $slot}] [expr {($paths + 0.5) * $slot}]] \
  [get_ports frame]
for {set k 0} {$k < $paths} {incr k} {
  set rise [expr {$k == $paths - 1 ? 0.0 : ($k + 1) * $slot}]
  create_clock -name load$k -period $period \
    -waveform [list $rise [expr {$rise + $slot}]] [get_ports "load\[$k\]"]
}
set_input_transition 0.1 [get_ports {frame load[*]}]

# ring edges against their ideal places
# The ring's frame stage runs late against its loads. Counted from the loads on either
# side, frame rose 80 to 100 ps after the middle of its slot in the ring's block deck at
# typ, N=4, and the slow_hot figures of the ring put it about 170 ps late, so every
# transfer from frame to a load loses 0.17 ns. The loads lie within 50 ps of their places.
set loads [get_clocks load*]
set_clock_uncertainty -setup 0.17 -from [get_clocks frame] -to $loads
foreach launch $loads {
  foreach capture $loads {
    if {$launch ne $capture} {
      set_clock_uncertainty 0.05 -from $launch -to $capture
    }
  }
}

# idle loads
for {set k $paths} {$k < 4} {incr k} {
  set_case_analysis 0 [get_ports "load\[$k\]"]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# samples
# The chip's logic launches the samples from frame and has the same delay in every mode,
# so it is given half of the shortest frame (N=2) in each. The earliest change is the
# sending register's clock-to-output at the fast corner, with no clock tree of its own.
set sample_delay 0.82
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {samples[*] rst_n}]
set_input_delay -max [expr {$period - $port_paths * $port_slot + $sample_delay}] \
  -clock frame [get_ports {samples[*]}]
set_input_delay -min 0.1 -clock frame [get_ports {samples[*]}]

# reset
# rst_n is released once at start-up, at no set time against the ring. Every register
# is rewritten in each frame, so a release that meets a clock edge costs at most the
# codes of the first frame, and the recovery and removal checks are left out.
set_false_path -from [get_ports rst_n]

# mode pins
set_case_analysis [expr {($nsel >> 1) & 1}] [get_ports {nsel[1]}]
set_case_analysis [expr {$nsel & 1}] [get_ports {nsel[0]}]

# code pins
# Path k's code must be stable N-1 slots after load[k], less 0.12 ns for the switch
# driver and 0.25 ns for the path's handover and settling. These two figures are the
# budget of the analog path, not measured delays. A code may move as soon as load[k]
# rises, because path k's window closes at that edge.
set switch_driver 0.12
set path_settling 0.25
set code_budget [expr {($port_paths - 1) * $port_slot - $switch_driver - $path_settling}]
set_load 0.04 [get_ports {code[*]}]
for {set k 0} {$k < $paths} {incr k} {
  set pins {}
  for {set bit 0} {$bit < 10} {incr bit} {
    lappend pins "code\[[expr {10 * $k + $bit}]\]"
  }
  set_output_delay -max [expr {$period - $code_budget}] -clock load$k [get_ports $pins]
  set_output_delay -min 0.0 -clock load$k [get_ports $pins]
}
