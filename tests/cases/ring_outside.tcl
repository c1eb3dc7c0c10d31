#------------------------------------------------------------------------------
# ring_outside.tcl: NMOS finger one grid step outside the ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_outside place outside offset 5}
