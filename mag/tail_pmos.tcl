#------------------------------------------------------------------------------
# tail_pmos.tcl: layout of the comparator tail transistor
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_tail tail_pmos 10}
