#------------------------------------------------------------------------------
# pair.tcl: matched MOS pair with dummies, interdigitated or common centroid
#------------------------------------------------------------------------------

# Order of the fingers of each row, as halves a and b
proc reach::pair_rows {pattern fingers} {
    if {$pattern eq "interdigitated"} {
        set unit [expr {$fingers % 4 == 0 ? 2 : 1}]
        set row {}
        for {set i 0} {$i < $fingers / (2 * $unit)} {incr i} {
            foreach half {a b b a} {
                lappend row {*}[lrepeat $unit $half]
            }
        }
        return [list $row]
    }
    set first  [concat [lrepeat $fingers a] [lrepeat $fingers b]]
    set second [concat [lrepeat $fingers b] [lrepeat $fingers a]]
    return [list $first $second]
}

# Source and drain of every finger in a row.  A drain is shared only by
# fingers of its own half, so a run of odd length either ends on its drain
# or starts on it after a diffusion break.  With edges set, every run after
# the first starts on its drain after a break, which gives each finger of
# a single-finger interdigitation one drain at an island edge, for either
# half alike.  Dummies sit on source at both ends, which keeps them shorted.
proc reach::pair_fingers {row dummies {edges 0}} {
    set runs {}
    foreach half $row {
        if {[llength $runs] && [lindex $runs end 0] eq $half} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $half 1]
        }
    }

    set fingers {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend fingers [dict create half dummy left s right s break 0]
    }
    set boundary s
    set last [expr {[llength $runs] - 1}]
    foreach run $runs index [lsearch -all $runs *] {
        lassign $run half count
        set drain d$half
        set split [expr {$boundary ne "s"}]
        set region s
        if {$edges && $index > 0} {
            set split 1
            set region $drain
        } elseif {$count % 2 && ($split || $index == $last)} {
            set split 1
            set region $drain
        }
        for {set j 0} {$j < $count} {incr j} {
            set right [expr {$region eq "s" ? $drain : "s"}]
            lappend fingers [dict create half $half left $region right $right \
                break [expr {$j == 0 && $split}]]
            set region $right
        }
        set boundary $region
    }
    if {$boundary ne "s"} {
        error "pair: row [join $row {}] ends on a drain"
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend fingers [dict create half dummy left s right s break 0]
    }
    return $fingers
}

proc reach::pair_check {p} {
    set who pair
    reach::mos_check $who $p
    reach::choice  $who pattern [dict get $p pattern] {interdigitated commoncentroid}
    reach::integer $who fingers [dict get $p fingers] 1 32
    if {[dict get $p pattern] eq "interdigitated" && [dict get $p fingers] % 2} {
        reach::fail $who "the interdigitated pattern needs an even number of fingers per half, not [dict get $p fingers]"
    }
}

#------------------------------------------------------------------------------
# Matched pair
#------------------------------------------------------------------------------

# Draws into the edit cell.  Half a has its gate contacts above the row and
# its drain bus above, half b the mirror image below, and the source bus
# runs on both sides, so the two halves see the same wiring.  Returns the
# outline and the metal of every terminal in um.
# Metal1 pad and Metal2 riser of a diffusion strip at x on the row at y,
# reaching the bus levels low and high (nm from y, 0 for none).
proc reach::riser {x y low high} {
    reach::draw metal1 [expr {$x - 300}] [expr {$y - 105}] [expr {$x + 300}] [expr {$y + 105}]
    reach::via via1 $x $y
    reach::draw metal2 [expr {$x - 100}] [expr {$y + $low - 145}] \
        [expr {$x + 100}] [expr {$y + $high + 145}]
    foreach level_y [list $low $high] {
        if {$level_y != 0} { reach::via via2 $x [expr {$y + $level_y}] }
    }
}

# NWell over a PMOS row from gate x1 to gate x2, as high as the tallest of
# the finger variants placed in it.
proc reach::row_well {variants x1 x2 y halfwidth} {
    set low 0
    set high 0
    foreach info $variants {
        lassign [dict get $info cell] -> cy1 -> cy2
        set low  [expr {min($low, $cy1 - [dict get $info centre_y])}]
        set high [expr {max($high, $cy2 - [dict get $info centre_y])}]
    }
    reach::draw nwell [expr {$x1 - $halfwidth - 310}] [expr {$y + $low}] \
        [expr {$x2 + $halfwidth + 310}] [expr {$y + $high}]
}

proc reach::pair {args} {
    set p [reach::options pair {type nmos width 1.0 length 0.13 fingers 2 \
        pattern interdigitated dummies 1 origin {0 0}} $args]
    reach::pair_check $p
    dict with p {}
    lassign $origin ox oy
    set ox [reach::nm $ox]
    set oy [reach::nm $oy]

    set variants [dict create]
    foreach contact {top bottom} {
        dict set variants $contact [reach::device $type $width $length $contact]
    }
    set top    [dict get $variants top]
    set bottom [dict get $variants bottom]
    set pitch  [dict get $top pitch]
    set halfwidth [dict get $top half_width]

    # channel heights above and below the diffusion
    set above [expr {[lindex [dict get $top polycont] 1] - [dict get $top centre_y]}]
    set below [expr {[dict get $bottom centre_y] - [lindex [dict get $bottom polycont] 3]}]
    set pad   [expr {max($above, $below)}]
    set bus1  [expr {$pad + 320 + 350}]
    set bus2  [expr {$bus1 + 510}]
    set bus3  [expr {$bus2 + 510}]
    set level [dict create ga $bus1 da $bus2 s $bus3 gb -$bus1 db -$bus2]

    # half width of the Metal1 over a gate contact
    lassign [dict get $top polycont] px1 -> px2
    set padhalf [expr {max(145, ($px2 - $px1) / 2 + 50)}]

    set rows [reach::pair_rows $pattern $fingers]
    set edges [expr {$pattern eq "interdigitated" && $fingers % 4}]
    set verticals {}
    set xs {}
    set gates {}
    set ys {}
    foreach row $rows index [lsearch -all $rows *] {
        set y [expr {$oy - 2 * $bus3 * $index}]
        lappend ys $y
        set x [expr {$ox - $pitch}]
        set previous ""
        set active 0
        foreach finger [reach::pair_fingers $row $dummies $edges] {
            dict with finger {}
            if {$previous eq ""} {
                set x [expr {$x + $pitch}]
                lappend verticals [list $left [expr {$x - $pitch / 2}] $y]
            } elseif {$break} {
                set x [expr {$x + 2 * $halfwidth + 210}]
                lappend verticals [list $left [expr {$x - $pitch / 2}] $y]
            } else {
                set x [expr {$x + $pitch}]
            }
            lappend verticals [list $right [expr {$x + $pitch / 2}] $y]
            lappend xs $x
            lappend gates $x

            # a dummy takes its gate contact on the side away from the
            # contacts of its active neighbour, so neither half sees it
            if {$half eq "dummy"} {
                set neighbour [expr {$active ? [lindex $row end] : [lindex $row 0]}]
                set contact [expr {$neighbour eq "a" ? "bottom" : "top"}]
            } else {
                set contact [dict get {a top b bottom} $half]
                set active 1
            }
            reach::place [dict get $variants $contact] $x $y

            # gate pads, vias and risers
            set net g$half
            foreach side {top bottom} sign {1 -1} {
                if {$contact ne $side} continue
                set base [expr {$y + $sign * ($side eq "top" ? $above : $below)}]
                reach::draw metal1 [expr {$x - $padhalf}] [expr {min($base, $base + 320 * $sign)}] \
                    [expr {$x + $padhalf}] [expr {max($base, $base + 320 * $sign)}]
                if {$half eq "dummy"} continue
                set from [expr {$base + 160 * $sign}]
                reach::via via1 $x $from
                set to [expr {$y + $sign * abs([dict get $level $net])}]
                reach::draw metal2 [expr {$x - 100}] [expr {min($from, $to) - 145}] \
                    [expr {$x + 100}] [expr {max($from, $to) + 145}]
                reach::via via2 $x $to
            }
            # a dummy gate is tied in Metal1 to the source strips beside it
            if {$half eq "dummy"} {
                set reach_y [expr {$contact eq "top" ? $y + $above + 320 : $y - $below - 320}]
                reach::draw metal1 [expr {$x - $pitch / 2}] [expr {min($y, $reach_y)}] \
                    [expr {$x + $pitch / 2}] [expr {max($y, $reach_y)}]
            }
            set previous $half
        }

        # diffusion strips to their buses
        foreach strip $verticals {
            lassign $strip net x sy
            if {$sy != $y} continue
            switch $net {
                s  { reach::riser $x $y -$bus3 $bus3 }
                da { reach::riser $x $y 0 $bus2 }
                db { reach::riser $x $y -$bus2 0 }
            }
        }

        if {$type eq "pmos"} {
            reach::row_well [dict values $variants] [lindex $xs 0] [lindex $xs end] $y $halfwidth
        }
        set xs {}
    }

    # buses, and straps joining the rows of a common-centroid pair
    set left  [tcl::mathfunc::min {*}[lmap v $verticals {lindex $v 1}]]
    set right [tcl::mathfunc::max {*}[lmap v $verticals {lindex $v 1}]]
    set straps {}
    if {[llength $rows] == 2} {
        foreach net {s ga da} k {0 1 2} {
            lappend straps [list $net [expr {$left - 600 - 420 * $k}]]
        }
        foreach net {s gb db} k {0 1 2} {
            lappend straps [list $net [expr {$right + 600 + 420 * $k}]]
        }
        set left  [expr {$left - 600 - 840}]
        set right [expr {$right + 600 + 840}]
    }
    set x1 [expr {$left - 145}]
    set x2 [expr {$right + 145}]
    set terminals [dict create ga {} gb {} da {} db {} s {}]
    set seen {}
    foreach y $ys {
        dict for {net offset} $level {
            set levels [list [expr {$y + $offset}]]
            if {$net eq "s"} { lappend levels [expr {$y - $offset}] }
            foreach by $levels {
                if {"$net $by" in $seen} continue
                lappend seen "$net $by"
                set shape [list metal3 $x1 [expr {$by - 100}] $x2 [expr {$by + 100}]]
                reach::draw {*}$shape
                dict lappend terminals $net $shape
            }
        }
    }
    foreach strap $straps {
        lassign $strap net x
        set levels [lsort -integer -unique [lmap t [dict get $terminals $net] {
            expr {([lindex $t 2] + [lindex $t 4]) / 2}}]]
        foreach by $levels { reach::via via3 $x $by }
        set sy1 [expr {[lindex $levels 0] - 145}]
        set sy2 [expr {[lindex $levels end] + 145}]
        reach::draw metal4 [expr {$x - 100}] $sy1 [expr {$x + 100}] $sy2
        dict lappend terminals $net [list metal4 [expr {$x - 100}] $sy1 [expr {$x + 100}] $sy2]
    }

    set reach [expr {$halfwidth + ($type eq "pmos" ? 310 : 0)}]
    set outline [list \
        [expr {min($x1, [tcl::mathfunc::min {*}$gates] - $reach)}] \
        [expr {[lindex $ys end] - $bus3 - 145}] \
        [expr {max($x2, [tcl::mathfunc::max {*}$gates] + $reach)}] \
        [expr {[lindex $ys 0] + $bus3 + 145}]]
    set result [dict create outline [lmap v $outline {reach::um $v}] rows [llength $rows]]
    dict for {net shapes} $terminals {
        dict set result $net [lmap shape $shapes {
            lassign $shape layer a b c d
            list $layer [reach::um $a] [reach::um $b] [reach::um $c] [reach::um $d]
        }]
    }
    return $result
}
