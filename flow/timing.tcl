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
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# worst slack of every check
puts "elk_timing setup [worst_slack -max]"
puts "elk_timing hold [worst_slack -min]"

# Time each code pin from the edge of its load clock at the pin, so the clock tree
# inside the block counts in the delay.
set code_slack {}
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
