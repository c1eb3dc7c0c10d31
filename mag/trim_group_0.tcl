#------------------------------------------------------------------------------
# trim_group_0.tcl: layout of the trim group 0 enable and switches
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic trim_group_0}
