# elk_demux flow constraints

# Build with the clocks of N=4, whose transfers from frame are the shortest, and two
# bounds of N=2, which repair would not see otherwise. Each mode is timed with its own
# clocks and bounds after routing.
set nsel 2
set paths 4
set slot [expr {1.0 / 1.88}]
# The flow copies this file into its results, so the shared part is found from the
# folder that config.mk exports.
source [file join $::env(ELK_FLOW_DIR) constraints.tcl]

# N=2 bounds
# At N=2 the shadow reaches path 1 one slot after load[0]. Here load[1] takes that place,
# and the mode pins are left free so that the shadow's leg of every path is timed.
set narrow_slot [expr {1.0 / 1.22}]
create_clock -name load1 -period $period -waveform [list $narrow_slot [expr {$narrow_slot + $slot}]] \
  [get_ports {load[1]}]
unset_case_analysis [get_ports {nsel[*]}]

# The code pins get the bound of N=2, two slots less the code margin.
for {set k 0} {$k < $paths} {incr k} {
  set pins {}
  for {set bit 0} {$bit < 10} {incr bit} {
    lappend pins "code\[[expr {10 * $k + $bit}]\]"
  }
  set_output_delay -max [expr {$period - 2 * $narrow_slot + $code_margin}] -clock load$k [get_ports $pins]
}
