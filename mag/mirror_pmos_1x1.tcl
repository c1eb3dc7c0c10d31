#------------------------------------------------------------------------------
# mirror_pmos_1x1.tcl: layout of the PMOS 1:1 bias mirror
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_mirror mirror_pmos_1x1 1}
