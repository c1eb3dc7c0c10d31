#------------------------------------------------------------------------------
# well_none.tcl: NWell around the PMOS finger without a tap ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_none well none}
