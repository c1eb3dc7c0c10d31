#------------------------------------------------------------------------------
# pair.tcl: matched MOS pair, interdigitated, centroid or mirrored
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
    if {$pattern eq "mirrored"} {
        if {$fingers != 1} {
            error "pair: the mirrored pattern draws one finger a half, not $fingers"
        }
        return [list {a b}]
    }
    if {$pattern ne "commoncentroid"} {
        error "pair: no rows for the pattern '$pattern'"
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

# Source nets of a row with split sources: every source region takes the
# half of the fingers beside it, and a dummy that of its active neighbour.
# A source region between fingers of both halves cannot be split.  Every
# dummy is set on a diffusion island of its own, because Magic gives a
# device whose source and drain are one node the area of whichever region
# it meets first, which differs between mirror images and left the source
# areas of the halves 0.16 um2 apart.
proc reach::pair_split {fingers} {
    set halves [lmap finger $fingers {
        set half [dict get $finger half]
        if {$half eq "dummy"} continue
        set half
    }]
    if {![llength $halves]} {
        error "pair: a row of dummies has no source to split"
    }
    set active 0
    set result {}
    set previous ""
    foreach finger $fingers {
        set half [dict get $finger half]
        if {$previous ne "" && ($half eq "dummy") != ($previous eq "dummy")} {
            dict set finger break 1
        }
        set previous $half
        if {$half eq "dummy"} {
            set half [expr {$active ? [lindex $halves end] : [lindex $halves 0]}]
        } else {
            set active 1
        }
        foreach side {left right} {
            if {[dict get $finger $side] eq "s"} {
                dict set finger $side s$half
            }
        }
        lappend result $finger
    }
    set previous ""
    foreach finger $result index [lsearch -all $result *] {
        if {$previous ne "" && ![dict get $finger break]
                && [dict get $previous right] ne [dict get $finger left]} {
            error "pair: the source region before finger $index is shared by halves a and b"
        }
        set previous $finger
    }
    return $result
}

proc reach::pair_check {p} {
    set who pair
    reach::mos_check $who $p
    reach::choice  $who pattern [dict get $p pattern] {interdigitated commoncentroid mirrored}
    reach::choice  $who drains [dict get $p drains] {far near}
    reach::choice  $who sources [dict get $p sources] {common split}
    reach::integer $who fingers [dict get $p fingers] 1 32
    if {[dict get $p pattern] eq "interdigitated" && [dict get $p fingers] % 2} {
        reach::fail $who "the interdigitated pattern needs an even number of fingers per half, not [dict get $p fingers]"
    }
    if {[dict get $p pattern] eq "mirrored" && [dict get $p fingers] != 1} {
        reach::fail $who "the mirrored pattern draws one finger a half, not [dict get $p fingers]"
    }
    if {[dict get $p sources] eq "split" && [dict get $p pattern] ne "mirrored"} {
        reach::fail $who "split sources need the mirrored pattern, not [dict get $p pattern]"
    }
}

#------------------------------------------------------------------------------
# Shared steps of the MOS rows
#------------------------------------------------------------------------------

# Metal1 pad and Metal2 riser of a diffusion strip at x on the row at y,
# reaching the bus levels low and high (nm from y, 0 for none).
proc reach::riser {x y low high} {
    set hx [reach::rule strip_half_x]
    set hy [reach::rule strip_half_y]
    set wire [reach::rule wire_half]
    set end  [reach::rule via_end]
    reach::draw metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    reach::via via1 $x $y
    reach::draw metal2 [expr {$x - $wire}] [expr {$y + $low - $end}] \
        [expr {$x + $wire}] [expr {$y + $high + $end}]
    foreach level_y [list $low $high] {
        if {$level_y != 0} { reach::via via2 $x [expr {$y + $level_y}] }
    }
}

# Metal1 pad, stacked Via1 and Via2 and a Metal3 riser of a diffusion strip
# at x on the row at y, reaching the bus at level (nm from y).  Metal3
# passes the gate pads of the far side two layers up, where it couples far
# less than a Metal2 riser beside them.
proc reach::stack {x y level} {
    set hx [reach::rule strip_half_x]
    set hy [reach::rule strip_half_y]
    set lx   [reach::rule landing_half_x]
    set ly   [reach::rule landing_half_y]
    set wire [reach::rule wire_half]
    set end  [reach::rule via_end]
    set sign [expr {$level > 0 ? 1 : -1}]
    reach::draw metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    reach::via via1 $x $y
    reach::draw metal2 [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    reach::via via2 $x $y
    reach::draw metal3 [expr {$x - $wire}] [expr {min($y - $sign * $end, $y + $level)}] \
        [expr {$x + $wire}] [expr {max($y - $sign * $end, $y + $level)}]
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
    set over [reach::rule well_over]
    reach::draw nwell [expr {$x1 - $halfwidth - $over}] [expr {$y + $low}] \
        [expr {$x2 + $halfwidth + $over}] [expr {$y + $high}]
}

#------------------------------------------------------------------------------
# Matched pair
#------------------------------------------------------------------------------

# Levels of a row in nm from its centre line.  Half a has its gate pads
# above the row and half b below, and the source bus lies between every
# gate bus and drain bus.  With drains far, each drain strip crosses the
# row to the bus of its half on the far side, nearest the row, and the
# gate bus of the near side's half is outermost.  With drains near, each
# drain strip rises beside its own gate pads to the outermost bus, and the
# gate bus is nearest.  Far takes the drain wiring away from the gates,
# but at the ends of an interdigitated row the outer half then sees other
# surroundings than the inner one, which unbalances a small pair.  A
# mirrored pair has the gate pads of both halves above the row, and each
# level carries a bus of half a left of the axis and one of half b right
# of it, so with drains far the levels below hold only drains and source.
proc reach::pair_levels {variants drains {pattern interdigitated} {sources common}} {
    set top    [dict get $variants top]
    set bottom [dict get $variants bottom]
    set above [expr {[lindex [dict get $top polycont] 1] - [dict get $top centre_y]}]
    set below [expr {[dict get $bottom centre_y] - [lindex [dict get $bottom polycont] 3]}]
    set pad   [expr {max($above, $below)}]
    set bus1  [expr {$pad + [reach::rule pad_height] + [reach::rule pad_to_bus]}]
    set bus2  [expr {$bus1 + [reach::rule bus_pitch]}]
    set bus3  [expr {$bus2 + [reach::rule bus_pitch]}]
    set source [expr {$sources eq "split" ? [list sa $bus2 sb $bus2] : [list s $bus2]}]
    if {$pattern eq "mirrored" && $drains eq "far"} {
        set level [dict create ga $bus1 gb $bus1 {*}$source da -$bus1 db -$bus1]
    } elseif {$pattern eq "mirrored"} {
        set level [dict create ga $bus1 gb $bus1 {*}$source da $bus3 db $bus3]
    } elseif {$drains eq "far"} {
        set level [dict create db $bus1 s $bus2 ga $bus3 da -$bus1 gb -$bus3]
    } else {
        set level [dict create ga $bus1 s $bus2 da $bus3 gb -$bus1 db -$bus3]
    }
    set outer [tcl::mathfunc::max {*}[lmap offset [dict values $level] {expr {abs($offset)}}]]
    return [dict create above $above below $below outer $outer drains $drains level $level]
}

# Row placement: every finger of every row with its x, half and gate
# contact side, and every diffusion strip with its net.  Sides gives the
# gate contact side of each half, and split names the source strips of
# each half apart.
proc reach::pair_place {rows variants dummies edges ox oy outer {sides {a top b bottom}} {split 0}} {
    set pitch [dict get $variants top pitch]
    set halfwidth [dict get $variants top half_width]
    set placed {}
    foreach row $rows index [lsearch -all $rows *] {
        set y [expr {$oy - (2 * $outer + [reach::rule bus_pitch]) * $index}]
        set x [expr {$ox - $pitch}]
        set fingers {}
        set strips {}
        set active 0
        set first 1
        set row_fingers [reach::pair_fingers $row $dummies $edges]
        if {$split} {
            set row_fingers [reach::pair_split $row_fingers]
        }
        foreach finger $row_fingers {
            dict with finger {}
            if {$first} {
                set x [expr {$x + $pitch}]
                lappend strips [list $left [expr {$x - $pitch / 2}]]
                set first 0
            } elseif {$break} {
                set x [expr {$x + 2 * $halfwidth + [reach::rule break]}]
                lappend strips [list $left [expr {$x - $pitch / 2}]]
            } else {
                set x [expr {$x + $pitch}]
            }
            lappend strips [list $right [expr {$x + $pitch / 2}]]

            # a dummy takes its gate contact on the side away from the
            # contacts of its active neighbour, so neither half sees it
            if {$half eq "dummy"} {
                set neighbour [expr {$active ? [lindex $row end] : [lindex $row 0]}]
                set contact [expr {[dict get $sides $neighbour] eq "top" ? "bottom" : "top"}]
            } else {
                set contact [dict get $sides $half]
                set active 1
            }
            reach::place [dict get $variants $contact] $x $y
            lappend fingers [list $x $half $contact]
        }
        lappend placed [dict create y $y fingers $fingers strips $strips]
    }
    return $placed
}

# Gate pads, each with a Metal2 riser straight out to the gate bus of its
# half, so every finger of either half is wired alike.  A dummy gate is
# tied in Metal1 to the source strips beside it.
proc reach::pair_gates {row variants levels} {
    set pitch [dict get $variants top pitch]
    lassign [dict get $variants top polycont] px1 -> px2
    set padhalf [expr {max([reach::rule via_end], ($px2 - $px1) / 2 + [reach::rule cont_end])}]
    set height [reach::rule pad_height]
    set wire   [reach::rule wire_half]
    set end    [reach::rule via_end]
    set y [dict get $row y]

    foreach finger [dict get $row fingers] {
        lassign $finger x half contact
        set sign [expr {$contact eq "top" ? 1 : -1}]
        set base [expr {$y + $sign * [dict get $levels [expr {$contact eq "top" ? "above" : "below"}]]}]
        set outer [expr {$base + $sign * $height}]
        reach::draw metal1 [expr {$x - $padhalf}] [expr {min($base, $outer)}] \
            [expr {$x + $padhalf}] [expr {max($base, $outer)}]
        if {$half eq "dummy"} {
            reach::draw metal1 [expr {$x - $pitch / 2}] [expr {min($y, $outer)}] \
                [expr {$x + $pitch / 2}] [expr {max($y, $outer)}]
            continue
        }
        set from [expr {$base + $sign * $height / 2}]
        set to [expr {$y + $sign * abs([dict get $levels level g$half])}]
        reach::via via1 $x $from
        reach::draw metal2 [expr {$x - $wire}] [expr {min($from, $to) - $end}] \
            [expr {$x + $wire}] [expr {max($from, $to) + $end}]
        reach::via via2 $x $to
    }
}

# Diffusion strips: each source strip rises in Metal2 to both buses of
# its source net, each drain strip in Metal3 to the far side or in Metal2
# on its own side.
proc reach::pair_strips {row levels} {
    set y [dict get $row y]
    set level [dict get $levels level]
    set far [expr {[dict get $levels drains] eq "far"}]
    foreach strip [dict get $row strips] {
        lassign $strip net x
        if {$net in {s sa sb}} {
            reach::riser $x $y -[dict get $level $net] [dict get $level $net]
        } elseif {$far} {
            reach::stack $x $y [dict get $level $net]
        } else {
            set to [dict get $level $net]
            reach::riser $x $y [expr {min(0, $to)}] [expr {max(0, $to)}]
        }
    }
}

# Metal3 buses of every row from x1 to x2; every source bus appears on
# both sides of a row.  With an axis, the buses of half a end left of it
# and those of half b right of it, a bus pitch less a bus width apart.
# Returns the shapes of each net.
proc reach::pair_buses {rows levels x1 x2 {axis ""}} {
    set wire [reach::rule wire_half]
    set terminals [dict create ga {} gb {} da {} db {}]
    foreach net [dict keys [dict get $levels level]] {
        if {[string index $net 0] eq "s"} { dict set terminals $net {} }
    }
    set gap [expr {[reach::rule bus_pitch] / 2 - $wire}]
    foreach row $rows {
        set y [dict get $row y]
        dict for {net offset} [dict get $levels level] {
            set ys [list [expr {$y + $offset}]]
            if {[string index $net 0] eq "s"} { lappend ys [expr {$y - $offset}] }
            set from $x1
            set to $x2
            if {$axis ne "" && $net ne "s"} {
                if {[string index $net end] eq "a"} {
                    set to [expr {$axis - $gap}]
                } else {
                    set from [expr {$axis + $gap}]
                }
            }
            foreach by $ys {
                set shape [list metal3 $from [expr {$by - $wire}] $to [expr {$by + $wire}]]
                reach::draw {*}$shape
                dict lappend terminals $net $shape
            }
        }
    }
    return $terminals
}

# Metal4 straps at x joining the buses of one net over every row
proc reach::pair_straps {terminals straps} {
    set wire [reach::rule wire_half]
    set end  [reach::rule via_end]
    foreach strap $straps {
        lassign $strap net x
        set levels [lsort -integer -unique [lmap t [dict get $terminals $net] {
            if {[lindex $t 0] ne "metal3"} continue
            expr {([lindex $t 2] + [lindex $t 4]) / 2}}]]
        foreach by $levels { reach::via via3 $x $by }
        set sy1 [expr {[lindex $levels 0] - $end}]
        set sy2 [expr {[lindex $levels end] + $end}]
        reach::draw metal4 [expr {$x - $wire}] $sy1 [expr {$x + $wire}] $sy2
        dict lappend terminals $net [list metal4 [expr {$x - $wire}] $sy1 [expr {$x + $wire}] $sy2]
    }
    return $terminals
}

# Draws into the edit cell and returns the outline and the metal of every
# terminal in um.
proc reach::pair {args} {
    set p [reach::options pair {type nmos width 1.0 length 0.13 fingers 2 \
        pattern interdigitated dummies 1 drains far sources common origin {0 0}} $args]
    reach::pair_check $p
    dict with p {}
    lassign $origin ox oy
    set ox [reach::nm $ox]
    set oy [reach::nm $oy]

    set variants [dict create]
    foreach contact {top bottom} {
        dict set variants $contact [reach::device $type $width $length $contact]
    }
    set halfwidth [dict get $variants top half_width]
    set levels [reach::pair_levels $variants $drains $pattern $sources]
    set outer  [dict get $levels outer]

    set edges [expr {$pattern eq "interdigitated" && $fingers % 4}]
    set sides {a top b bottom}
    if {$pattern eq "mirrored"} { set sides {a top b top} }
    set rows [reach::pair_place [reach::pair_rows $pattern $fingers] $variants $dummies $edges \
        $ox $oy $outer $sides [expr {$sources eq "split"}]]
    foreach row $rows {
        reach::pair_gates $row $variants $levels
        reach::pair_strips $row $levels
        if {$type eq "pmos"} {
            set xs [lmap finger [dict get $row fingers] {lindex $finger 0}]
            reach::row_well [dict values $variants] [lindex $xs 0] [lindex $xs end] [dict get $row y] $halfwidth
        }
    }

    # buses, and straps joining the rows of a common-centroid pair
    set stripxs [concat {*}[lmap row $rows {lmap strip [dict get $row strips] {lindex $strip 1}}]]
    set left  [tcl::mathfunc::min {*}$stripxs]
    set right [tcl::mathfunc::max {*}$stripxs]
    set straps {}
    if {[llength $rows] == 2} {
        set clear [reach::rule strap_clear]
        set pitch [reach::rule strap_pitch]
        foreach net {s ga da} k {0 1 2} {
            lappend straps [list $net [expr {$left - $clear - $pitch * $k}]]
        }
        foreach net {s gb db} k {0 1 2} {
            lappend straps [list $net [expr {$right + $clear + $pitch * $k}]]
        }
        set left  [expr {$left - $clear - 2 * $pitch}]
        set right [expr {$right + $clear + 2 * $pitch}]
    }
    set end [reach::rule via_end]
    set x1 [expr {$left - $end}]
    set x2 [expr {$right + $end}]
    set axis [expr {$pattern eq "mirrored" ? ($left + $right) / 2 : ""}]
    set terminals [reach::pair_straps [reach::pair_buses $rows $levels $x1 $x2 $axis] $straps]

    set gates [concat {*}[lmap row $rows {lmap finger [dict get $row fingers] {lindex $finger 0}}]]
    set reach [expr {$halfwidth + ($type eq "pmos" ? [reach::rule well_over] : 0)}]
    set outline [list \
        [expr {min($x1, [tcl::mathfunc::min {*}$gates] - $reach)}] \
        [expr {[dict get [lindex $rows end] y] - $outer - $end}] \
        [expr {max($x2, [tcl::mathfunc::max {*}$gates] + $reach)}] \
        [expr {[dict get [lindex $rows 0] y] + $outer + $end}]]
    set result [dict create outline [lmap v $outline {reach::um $v}] rows [llength $rows]]
    set result [dict merge $result [reach::shapes_um $terminals]]
    return $result
}
