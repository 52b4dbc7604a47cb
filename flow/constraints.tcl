# elk_demux clocks and budgets

# The calling SDC sets nsel, paths and slot (ns) of its mode.
set period [expr {$paths * $slot}]

# ring clocks
# load[k] rises as path k's window opens, at the start of slot k, and frame rises in the
# middle of slot N-2. Each is high for one slot. A load beyond N keeps a clock, so that no
# register is left unclocked, and is declared false below.
create_clock -name frame -period $period \
  -waveform [list [expr {($paths - 1.5) * $slot}] [expr {($paths - 0.5) * $slot}]] \
  [get_ports frame]
for {set k 0} {$k < 4} {incr k} {
  set rise [expr {$k < $paths ? $k * $slot : 0.0}]
  create_clock -name load$k -period $period \
    -waveform [list $rise [expr {$rise + $slot}]] [get_ports "load\[$k\]"]
}
set_input_transition 0.1 [get_ports {frame load[*]}]

# ring edges against their ideal places
# In the ring's block deck at typ and slow_hot, every mode, the loads lag their windows'
# openings by 4 to 41 ps and lie within 0.03 ns of each other, and frame rises 0.01 to
# 0.03 ns after the middle of its loads. A transfer from frame loses frame's lateness and
# the loads' spread on setup, taken here with 0.03 ns to spare for the corners not run,
# and the spread alone on hold.
set loads {}
for {set k 0} {$k < $paths} {incr k} {
  lappend loads [get_clocks load$k]
}
set_clock_uncertainty -setup 0.09 -from [get_clocks frame] -to $loads
set_clock_uncertainty -hold 0.03 -from [get_clocks frame] -to $loads
foreach launch $loads {
  foreach capture $loads {
    if {$launch ne $capture} {
      set_clock_uncertainty 0.03 -from $launch -to $capture
    }
  }
}

# idle paths
# Beyond N the ring holds load[k] low and the mode holds path k's register in reset, so
# nothing is timed through it and its code pins stay at 0.
for {set k $paths} {$k < 4} {incr k} {
  set_false_path -from [get_clocks load$k]
  set_false_path -to [get_clocks load$k]
  set_case_analysis 0 [get_ports "code\[[expr {10 * $k}]:[expr {10 * $k + 9}]\]"]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# samples
# The chip's logic launches the samples from frame with the same delay in every mode,
# which leaves them half of the shortest frame (N=2), 0.82 ns, before the edge that takes
# them. Every mode gets that same 0.82 ns, so that the build, timed at N=4, repairs for
# N=2. The earliest change is the sending register's clock-to-output at the fast corner,
# with no clock tree of its own.
set sample_setup 0.82
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {samples[*] rst_n}]
set_input_delay -max [expr {$period - $sample_setup}] -clock frame [get_ports {samples[*]}]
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
# Path k's code waits at its switch drivers' latches, which close as window k opens and
# open when it ends. The switches must then settle 400 ps before the path's next window,
# N slots after the one that load[k] opens, so the latest arrival counted from load[k] is
# N slots less the load's lag behind its window (at most 0.05 ns in the ring's block
# deck), the latch and driver delay and those 400 ps. The latch and driver delay is kept
# at a budget of 0.2 ns here. The latch's block deck measures 0.36 to 0.44 ns from its
# opening to the last switch edge at slow_hot, and func's code margin judges the switches
# themselves (doc/notes/timing-switch-latch.md).
# The earliest arrival is the latch's closing, which follows gd's fall: 0.13 ns after gp
# rises at fast_cold and 0.34 ns at slow_hot in the latch's block deck. The slow library
# is held to the slow figure, every other to 0.14 ns.
set load_lag 0.05
set latch_driver 0.2
set switch_settling 0.4
set latch_closing 0.14
if {[info exists ::env(ELK_LIBERTY)] && [string match *slow* [file tail $::env(ELK_LIBERTY)]]} {
  set latch_closing 0.34
}
set code_margin [expr {$load_lag + $latch_driver + $switch_settling}]
set_load 0.04 [get_ports {code[*]}]
for {set k 0} {$k < $paths} {incr k} {
  set pins {}
  for {set bit 0} {$bit < 10} {incr bit} {
    lappend pins "code\[[expr {10 * $k + $bit}]\]"
  }
  set_output_delay -max $code_margin -clock load$k [get_ports $pins]
  set_output_delay -min [expr {-$latch_closing}] -clock load$k [get_ports $pins]
}
