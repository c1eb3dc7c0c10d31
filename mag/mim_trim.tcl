#------------------------------------------------------------------------------
# mim_trim.tcl: offset trim capacitors of nodes P and Q
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]

set groups {
    PF {P VSS}    QF {Q VSS}
    P1 {P PS1}    Q1 {Q QS1}
    P2 {P PS2}    Q2 {Q QS2}
    P3 {P PS3}    Q3 {Q QS3}
    PA {PM P}     QA {QM Q}
    PB {PM PS0}   QB {QM QS0}
}

# The switched plates are bottom plates in one row along the ring, each
# with VSS Metal5 above (the ring) and below (the fixed units), so every
# unit loses the same share of its step when its plate net is tied to P.
# Groups are kept apart by empty sites.  The LSB pair hangs on a
# TopMetal1 bar (PM) across an empty site, with a P plate (:P) above the
# gap that balances its plate-to-plate value against half a unit.
set switched {P3 P3 P3 P3 .  P2 P2 .  P1 .}
set lsb      {.  .  .  =P .  PA .  PB .  .}
set shield   {-  -  -  =P .  .  :P .  .  .}

# Point mirror of a site, P and Q exchanged
proc mirror {token} {
    string map {P Q Q P < > > <} $token
}

# Fixed units fill the row under the switched units first, then the free
# sites (-) of the shield row.
proc trim_map {switched lsb shield fixed} {
    set under [expr {[lindex [lsearch -all -not $switched .] end] + 1}]
    set spare [llength [lsearch -all $shield -]]
    if {![string is integer -strict $fixed] || $fixed < $under || $fixed > $under + $spare} {
        error "mim_trim: fixed count '$fixed' is outside $under to [expr {$under + $spare}]"
    }
    set row [lrepeat [llength $switched] .]
    for {set i 0} {$i < $under} {incr i} { lset row $i PF }
    set extra [expr {$fixed - $under}]
    set third [lmap token $shield {
        if {$token eq "-"} {
            expr {[incr extra -1] >= 0 ? "PF" : "."}
        } else {
            set token
        }
    }]
    set upper [list $switched $row $third $lsb]
    set map $upper
    foreach line [lreverse $upper] {
        lappend map [lmap token [lreverse $line] {mirror $token}]
    }
    return $map
}

# The fixed count is the m of the fixed units in the schematic
set schematic [file join [file dirname [info script]] .. spice mim_trim.spice]
lassign [reach::mim_units $schematic mim_trim] counts
set fixed [dict get $counts {P VSS}]
if {$fixed != [dict get $counts {Q VSS}]} {
    error "mim_trim: the schematic holds $fixed fixed units on P and [dict get $counts {Q VSS}] on Q"
}

reach::run {
    reach::build_mim mim_trim unit 1.15 map [trim_map $switched $lsb $shield $fixed] \
        groups $groups dummy VSS sheets {P PS1 PS2 PS3 PS0 Q QS1 QS2 QS3 QS0} \
        bars {PF QF PA PB QA QB}
}
