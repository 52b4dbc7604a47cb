# elk_demux flow constraints

# Time N=4, whose transfers are the shortest, with the port budgets of N=2, which are
# the tightest, so that repair works on both. Each mode is timed on its own after routing.
set nsel 2
set paths 4
set slot [expr {1.0 / 1.88}]
set port_paths 2
set port_slot [expr {1.0 / 1.22}]
# The flow copies this file into its results, so the shared part is found from the
# folder that config.mk exports.
source [file join $::env(ELK_FLOW_DIR) constraints.tcl]
