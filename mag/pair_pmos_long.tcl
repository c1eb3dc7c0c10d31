#------------------------------------------------------------------------------
# pair_pmos_long.tcl: layout of the long interdigitated PMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_pmos_long interdigitated 2 near}
