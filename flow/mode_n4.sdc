# elk_demux, N=4 at 1880 MS/s

set nsel 2
set paths 4
set slot [expr {1.0 / 1.88}]
source [file join [file dirname [file normalize [info script]]] constraints.tcl]
