#------------------------------------------------------------------------------
# pair_nmos_min.tcl: layout of the minimum-size NMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_nmos_min interdigitated 4 near}
