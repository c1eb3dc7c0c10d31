#------------------------------------------------------------------------------
# ring_outside_touch.tcl: NMOS diffusion on the outer edge of the ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_outside_touch place outside offset 0}
