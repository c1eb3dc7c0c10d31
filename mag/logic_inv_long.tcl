#------------------------------------------------------------------------------
# logic_inv_long.tcl: layout of the long-gate inverter
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic logic_inv_long}
