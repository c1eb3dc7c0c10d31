#------------------------------------------------------------------------------
# ring_edge.tcl: NMOS diffusion on the inner edge of the ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_edge place edge}
