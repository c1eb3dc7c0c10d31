#------------------------------------------------------------------------------
# guard_ring_ntap.tcl: layout of the lone well tap ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_ring guard_ring_ntap ntap VDD {0 0 4 4}}
