#------------------------------------------------------------------------------
# logic_nand2.tcl: layout of the two-input NAND
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
reach::run {reach::build_logic logic_nand2}
