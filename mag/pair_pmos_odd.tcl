#------------------------------------------------------------------------------
# pair_pmos_odd.tcl: layout of the odd-finger common-centroid PMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_pmos_odd commoncentroid 1 far}
