#------------------------------------------------------------------------------
# trim_group_3.tcl: layout of the trim group 3 enable and switches
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic trim_group_3}
