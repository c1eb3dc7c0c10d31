#------------------------------------------------------------------------------
# ring_split_right.tcl: one finger in the left ring, two in the right
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {split_case ring_split_right 1 2}
