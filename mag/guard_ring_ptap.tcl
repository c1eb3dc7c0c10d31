#------------------------------------------------------------------------------
# guard_ring_ptap.tcl: layout of the lone substrate tap ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_ring guard_ring_ptap ptap VSS {0 0 4 4}}
