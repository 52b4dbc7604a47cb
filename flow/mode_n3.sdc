# elk_demux, N=3 at 1580 MS/s

set nsel 1
set paths 3
set slot [expr {1.0 / 1.58}]
source [file join [file dirname [file normalize [info script]]] constraints.tcl]
