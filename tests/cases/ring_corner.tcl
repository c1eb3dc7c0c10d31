#------------------------------------------------------------------------------
# ring_corner.tcl: ring sides meeting only at one corner point
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_corner gap corner}
