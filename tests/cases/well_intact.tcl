#------------------------------------------------------------------------------
# well_intact.tcl: PMOS finger in closed well and substrate rings
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_intact}
