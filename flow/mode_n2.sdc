# elk_demux, N=2 at 1220 MS/s

set nsel 0
set paths 2
set slot [expr {1.0 / 1.22}]
source [file join [file dirname [file normalize [info script]]] constraints.tcl]
