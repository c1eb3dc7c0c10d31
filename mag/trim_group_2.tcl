#------------------------------------------------------------------------------
# trim_group_2.tcl: layout of the trim group 2 enable and switches
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic trim_group_2}
