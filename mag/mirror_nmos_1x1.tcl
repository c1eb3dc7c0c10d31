#------------------------------------------------------------------------------
# mirror_nmos_1x1.tcl: layout of the NMOS 1:1 bias mirror
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_mirror mirror_nmos_1x1 1}
