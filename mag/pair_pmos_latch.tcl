#------------------------------------------------------------------------------
# pair_pmos_latch.tcl: layout of the mirrored latch PMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_pmos_latch mirrored 1 far}
