#------------------------------------------------------------------------------
# pair_pmos_input.tcl: layout of the comparator input pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_pmos_input interdigitated 1 far}
