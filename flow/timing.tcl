# elk_demux timing of one mode at one corner

# load the routed design
read_liberty $::env(ELK_LIBERTY)
read_verilog $::env(ELK_NETLIST)
link_design elk_demux
read_sdc $::env(ELK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ELK_SPEF)

# check the constraints
report_clock_properties
check_setup -verbose -unconstrained_endpoints -loops -no_clock -multiple_clock -generated_clocks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# count each category of check_setup on its own
# The arguments are no_input_delay, no_output_delay, multiple_clock, no_clock,
# unconstrained_endpoints, loops and generated_clocks. A message that names no object
# still counts once.
set categories {
  multiple_clock {0 0 1 0 0 0 0}
  no_clock {0 0 0 1 0 0 0}
  unconstrained_endpoints {0 0 0 0 1 0 0}
  loops {0 0 0 0 0 1 0}
  generated_clocks {0 0 0 0 0 0 1}
}
foreach {category flags} $categories {
  set count 0
  foreach error [sta::check_timing_cmd {*}$flags] {
    set objects [expr {[llength $error] - 1}]
    incr count [expr {$objects > 0 ? $objects : 1}]
  }
  puts "elk_check $category $count"
}

# worst slack of every check
puts "elk_timing setup [worst_slack -max]"
puts "elk_timing hold [worst_slack -min]"

# clock pin and wire capacitance of frame and every load net, in fF
set scene [sta::cmd_scene]
foreach name {frame load[0] load[1] load[2] load[3]} {
  set net [get_nets $name]
  set pins [expr {[$net pin_capacitance $scene max] * 1e15}]
  set wire [expr {[$net wire_capacitance $scene max] * 1e15}]
  puts "elk_cap $name $pins $wire"
}

# Time each code pin from the edge of its load clock at the pin, so the clock tree
# inside the block counts in the delay.
foreach port [get_ports {code[*]}] {
  set name [get_full_name $port]
  foreach corner_path {max min} {
    foreach path_end [find_timing_paths -to $port -path_delay $corner_path] {
      set clock [get_property $path_end startpoint_clock]
      set edge [lindex [$clock waveform] 0]
      set delay [expr {([$path_end data_arrival_time] - $edge) * 1e9}]
      puts "elk_code $name $corner_path [get_property $path_end slack] $delay"
    }
  }
}
puts "elk_timing done"
