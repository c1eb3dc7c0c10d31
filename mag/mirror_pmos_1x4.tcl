#------------------------------------------------------------------------------
# mirror_pmos_1x4.tcl: layout of the PMOS 1:4 bias mirror
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_mirror mirror_pmos_1x4 1}
