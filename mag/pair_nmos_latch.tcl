#------------------------------------------------------------------------------
# pair_nmos_latch.tcl: layout of the latch-size NMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_nmos_latch interdigitated 1 near}
