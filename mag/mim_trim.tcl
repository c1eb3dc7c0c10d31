#------------------------------------------------------------------------------
# mim_trim.tcl: offset trim capacitors of nodes P and Q
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]

set fixed 10

set groups {
    PF {P VSS}    QF {Q VSS}
    P1 {P PS1}    Q1 {Q QS1}
    P2 {P PS2}    Q2 {Q QS2}
    P3 {P PS3}    Q3 {Q QS3}
    PA {P PM}     QA {Q QM}
    PB {PS0 PM}   QB {QS0 QM}
}

# The two top rows hold the switched units of P, which leave through the
# zone above, beside fixed units of Q that hang on the strip of fixed rows
# in the middle.  P and Q columns alternate, so every track runs between a
# P and a Q column.  PA and PB form the series LSB, with PB isolated on
# TopMetal1 between two P columns.  Units next to the spine and units whose
# track passes the floating middle plate of the pair each pick up some
# 0.1 fF more of P, so the groups are spread over both kinds of site to
# keep that share equal (measured on a layout with one net a unit).
set upper {
    {P1> QF  PA  PB  P2> QF  P2< -  }
    {P3< QF  P3< QF  P3< QF  P3> QF }
}
set strip {PF QF PF QF PF QF PF QF}

# Point mirror of a site, P and Q exchanged
proc mirror {token} {
    string map {P Q Q P < > > <} $token
}

# Every fixed row holds four units a node and the two rows below it six
# less the dummies, so the dummy count takes up the remainder.
proc trim_map {upper strip fixed} {
    if {![string is integer -strict $fixed] || $fixed < 8 || $fixed > 60} {
        error "mim_trim: fixed count '$fixed' is outside 8 to 60"
    }
    set strips [expr {max(1, ($fixed - 7 + 3) / 4)}]
    set dummies [expr {4 * $strips + 7 - $fixed}]
    set map $upper
    for {set i 0} {$i < $strips} {incr i} {
        lappend map $strip
    }
    foreach row [lreverse $upper] {
        lappend map [lmap token [lreverse $row] {mirror $token}]
    }

    # dummies stack from the corners, where they reach the ring
    if {$dummies == 0} {
        lset map 0 end QF
        lset map end 0 PF
    }
    for {set i 1} {$i < $dummies} {incr i} {
        lset map $i end -
        lset map end-$i 0 -
    }
    return $map
}

reach::run {
    reach::build_mim mim_trim unit 1.15 map [trim_map $upper $strip $fixed] \
        groups $groups dummy VSS spines {P top Q bottom} buses outside clearance 1.75
}
