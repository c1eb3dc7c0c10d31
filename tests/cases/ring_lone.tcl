#------------------------------------------------------------------------------
# ring_lone.tcl: lone substrate ring without devices
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {lone_case ring_lone}
