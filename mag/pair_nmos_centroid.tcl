#------------------------------------------------------------------------------
# pair_nmos_centroid.tcl: layout of the common-centroid NMOS pair
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_pair pair_nmos_centroid commoncentroid 2 far}
