#------------------------------------------------------------------------------
# ring_intact.tcl: NMOS finger inside a closed VSS substrate ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_intact}
