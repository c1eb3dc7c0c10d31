#------------------------------------------------------------------------------
# ring_split_left.tcl: two fingers in the left ring, one in the right
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {split_case ring_split_left 2 1}
