#------------------------------------------------------------------------------
# ring_wrong_net.tcl: closed substrate ring labelled VDD
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_wrong_net nets VDD}
