#------------------------------------------------------------------------------
# logic_switch.tcl: layout of the reset switch
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic logic_switch}
