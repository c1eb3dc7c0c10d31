#------------------------------------------------------------------------------
# ring_no_label.tcl: substrate ring without a label
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_no_label nets {}}
