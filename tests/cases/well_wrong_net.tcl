#------------------------------------------------------------------------------
# well_wrong_net.tcl: well ring labelled VSS
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_wrong_net supply VSS}
