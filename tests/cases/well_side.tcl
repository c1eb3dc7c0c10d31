#------------------------------------------------------------------------------
# well_side.tcl: well ring with its right side left out
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_side well side}
