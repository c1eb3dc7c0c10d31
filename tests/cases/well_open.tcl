#------------------------------------------------------------------------------
# well_open.tcl: well ring cut open by one grid step
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_open well gap step 5}
