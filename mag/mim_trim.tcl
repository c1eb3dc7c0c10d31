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

# The switched plates lie in one row along the ring, between the ring and
# a row of VSS shield plates, so every switched unit loses the same share
# of its step to VSS while its plate net is tied to P.  Their top plates
# reach P across the shield row.  The LSB pair hangs on its own TopMetal1
# (PM) two rows further in, clear of other top plates, and its units are
# smaller than the rest, which sets its plate-to-plate value and its step
# against the larger loss of a floating middle node.
set switched {P3   P3   P3   P3   .    P2   P2   .    .    P1   .   }
set shield   {:VSS :VSS :VSS :VSS :VSS :VSS :VSS :VSS :VSS :VSS :VSS}
set fixed    {F    F    F    F    =P   F    F    .    .    F    .   }
set lsb      {.    .    .    .    .    =P   .    PA   PB   .    .   }

# Point mirror of a site, P and Q exchanged
proc mirror {token} {
    string map {P Q Q P < > > <} $token
}

# Fixed units take the sites marked F in turn, and via sites take the
# rest, so that every switched column reaches P on TopMetal1.
proc trim_map {rows count} {
    set marked [llength [lsearch -all [lindex $rows 2] F]]
    if {![string is integer -strict $count] || $count < 1 || $count > $marked} {
        error "mim_trim: fixed count '$count' is outside 1 to $marked"
    }
    set left $count
    lset rows 2 [lmap token [lindex $rows 2] {
        if {$token ne "F"} {
            set token
        } elseif {[incr left -1] >= 0} {
            set token PF
        } else {
            set token =P
        }
    }]
    set map $rows
    foreach line [lreverse $rows] {
        lappend map [lmap token [lreverse $line] {mirror $token}]
    }
    return $map
}

# Fixed count and unit sizes come from the schematic
set schematic [file join [file dirname [info script]] .. spice mim_trim.spice]
lassign [reach::mim_units $schematic mim_trim] counts sizes
set count [dict get $counts {P VSS}]
if {$count != [dict get $counts {Q VSS}]} {
    error "mim_trim: the schematic holds $count fixed units on P and [dict get $counts {Q VSS}] on Q"
}
foreach entry $sizes {
    lassign $entry name size pair
    dict set unit_of $pair $size
}
set unit [dict get $unit_of {P VSS}]
set small [dict get $unit_of {PM P}]

reach::run {
    reach::build_mim mim_trim unit $unit map [trim_map [list $switched $shield $fixed $lsb] $count] \
        groups $groups dummy VSS sheets {P PS0 PS1 PS2 PS3 Q QS0 QS1 QS2 QS3} \
        bars {PF QF =P =Q PA PB QA QB} sizes [list PA $small PB $small QA $small QB $small]
}
