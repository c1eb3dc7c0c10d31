#------------------------------------------------------------------------------
# ring_bare.tcl: labelled Metal1 patch without any ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {lone_case ring_bare 1}
