#------------------------------------------------------------------------------
# ring_metal2_floating.tcl: VSS label on a Metal2 pad with no via
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_metal2_floating pad floating}
