#------------------------------------------------------------------------------
# ring_gap.tcl: substrate ring cut open by one grid step
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_gap gap 5}
