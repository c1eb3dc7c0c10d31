#------------------------------------------------------------------------------
# well_no_substrate.tcl: PMOS finger in its well ring without a substrate ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {pmos_case well_no_substrate substrate 0}
