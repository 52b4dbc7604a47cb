# elk_demux, N=3 at 1580 MS/s

set nsel 1
set paths 3
set slot [expr {1.0 / 1.58}]
set port_paths $paths
set port_slot $slot
source [file join [file dirname [file normalize [info script]]] constraints.tcl]
