#------------------------------------------------------------------------------
# well_outside.tcl: PMOS finger one grid step outside its well ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_outside well outside step 5}
