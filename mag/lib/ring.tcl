#------------------------------------------------------------------------------
# ring.tcl: closed substrate or well tap guard ring
#------------------------------------------------------------------------------

proc reach::ring_check {p} {
    set who guard_ring
    reach::choice  $who type  [dict get $p type] {ptap ntap}
    reach::number  $who width [dict get $p width] 0.3 5.0
    reach::integer $who rows  [dict get $p rows] 1 2
    set inner [dict get $p inner]
    if {[llength $inner] != 4} {
        reach::fail $who "inner must be a box x1 y1 x2 y2 in um"
    }
    foreach value $inner {
        reach::number $who "inner box value" $value -10000.0 10000.0
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 - $x1 < 0.3 - 1e-9 || $y2 - $y1 < 0.3 - 1e-9} {
        reach::fail $who "inner box $inner is under 0.3 um on a side"
    }
    set need [expr {0.14 + 0.16 * [dict get $p rows] + 0.18 * ([dict get $p rows] - 1)}]
    if {[dict get $p width] < $need - 1e-9} {
        reach::fail $who "width [dict get $p width] um cannot hold [dict get $p rows] contact rows (needs $need um)"
    }
}

#------------------------------------------------------------------------------
# Guard ring
#------------------------------------------------------------------------------

# Draws a tap ring just outside the inner box: diffusion, a contact strip
# along every side and Metal1 over the whole width.  An ntap ring also
# fills its outline with NWell.  Returns the outline and the Metal1 frame
# in um.
proc reach::guard_ring {args} {
    set p [reach::options guard_ring {type ptap inner {0 0 1 1} width 0.4 rows 1} $args]
    reach::ring_check $p
    dict with p {}
    lassign [lmap v $inner {reach::nm $v}] x1 y1 x2 y2
    set w [reach::nm $width]
    set X1 [expr {$x1 - $w}]
    set Y1 [expr {$y1 - $w}]
    set X2 [expr {$x2 + $w}]
    set Y2 [expr {$y2 + $w}]
    if {$type eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }

    set sides [list \
        [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]]
    foreach side $sides {
        reach::draw $diffusion {*}$side
    }

    # contact strips centred in the ring, 0.18 um apart when doubled
    set span [expr {160 * $rows + 180 * ($rows - 1)}]
    set inset [expr {($w - $span) / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        set a [expr {$inset + 340 * $r}]
        set b [expr {$a + 160}]
        reach::draw $contact [expr {$X1 + $a}] [expr {$Y1 + $a}] [expr {$X2 - $a}] [expr {$Y1 + $b}]
        reach::draw $contact [expr {$X1 + $a}] [expr {$Y2 - $b}] [expr {$X2 - $a}] [expr {$Y2 - $a}]
        reach::draw $contact [expr {$X1 + $a}] [expr {$Y1 + $b}] [expr {$X1 + $b}] [expr {$Y2 - $b}]
        reach::draw $contact [expr {$X2 - $b}] [expr {$Y1 + $b}] [expr {$X2 - $a}] [expr {$Y2 - $b}]
    }
    foreach side $sides {
        reach::draw metal1 {*}$side
    }

    set outline [list $X1 $Y1 $X2 $Y2]
    if {$type eq "ntap"} {
        set outline [list [expr {$X1 - 310}] [expr {$Y1 - 310}] [expr {$X2 + 310}] [expr {$Y2 + 310}]]
        reach::draw nwell {*}$outline
    }
    set frame [lmap side $sides {
        concat metal1 [lmap v $side {reach::um $v}]
    }]
    return [dict create outline [lmap v $outline {reach::um $v}] metal $frame]
}
