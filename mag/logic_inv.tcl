#------------------------------------------------------------------------------
# logic_inv.tcl: layout of the minimum inverter
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic logic_inv}
