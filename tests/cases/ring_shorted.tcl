#------------------------------------------------------------------------------
# ring_shorted.tcl: substrate ring labelled both VSS and VDD
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_shorted nets {VSS VDD}}
