#------------------------------------------------------------------------------
# ring_metal2_label.tcl: VSS label on a Metal2 pad over the ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_metal2_label pad via}
