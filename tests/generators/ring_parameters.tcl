#------------------------------------------------------------------------------
# ring_parameters.tcl: parameter checks and frame of the guard ring
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

proc nanometres {values} {
    return [lmap value $values {expr {round($value * 1000.0)}}]
}

#------------------------------------------------------------------------------
# Returned frame
#------------------------------------------------------------------------------

# Which side of the inner box a rectangle lies on, or empty when it
# overlaps the box
proc side_of {rectangle inner} {
    lassign $rectangle x1 y1 x2 y2
    lassign $inner ix1 iy1 ix2 iy2
    if {$y2 <= $iy1} { return below }
    if {$y1 >= $iy2} { return above }
    if {$x2 <= $ix1} { return left }
    if {$x1 >= $ix2} { return right }
    return ""
}

proc ring_problem {result parameters} {
    set p [dict merge {type ptap inner {0 0 1 1} width 0.4} $parameters]
    foreach key {outline metal} {
        if {![dict exists $result $key]} {
            return "no $key in the result"
        }
    }
    set inner   [nanometres [dict get $p inner]]
    set width   [nanometres [dict get $p width]]
    set outline [nanometres [dict get $result outline]]
    set frame   [dict get $result metal]
    if {[llength $outline] != 4} {
        return "outline {[dict get $result outline]} is not a box"
    }
    if {[llength $frame] != 4} {
        return "[llength $frame] metal rectangles"
    }

    # one metal1 rectangle on each side
    set sides [dict create]
    foreach shape $frame {
        if {[llength $shape] != 5 || [lindex $shape 0] ne "metal1"} {
            return "metal shape {$shape} is not a metal1 rectangle"
        }
        set rectangle [nanometres [lrange $shape 1 end]]
        set side [side_of $rectangle $inner]
        if {$side eq ""} {
            return "metal shape {$shape} overlaps the inner box"
        }
        if {[dict exists $sides $side]} {
            return "two metal rectangles $side the inner box"
        }
        dict set sides $side $rectangle
    }
    if {[dict size $sides] != 4} {
        return "metal only [dict keys $sides] the inner box"
    }

    # closed frame on the border of the inner box
    lassign $inner ix1 iy1 ix2 iy2
    lassign [dict get $sides below] bx1 by1 bx2 by2
    lassign [dict get $sides above] ax1 ay1 ax2 ay2
    lassign [dict get $sides left]  lx1 ly1 lx2 ly2
    lassign [dict get $sides right] rx1 ry1 rx2 ry2
    if {$by2 != $iy1 || $ay1 != $iy2 || $lx2 != $ix1 || $rx1 != $ix2} {
        return "frame stands off the inner box"
    }
    foreach {side x1 x2} [list below $bx1 $bx2 above $ax1 $ax2] {
        if {$x1 > $lx1 || $x2 < $rx2} {
            return "$side rectangle does not reach both corners"
        }
    }
    foreach {side y1 y2} [list left $ly1 $ly2 right $ry1 $ry2] {
        if {$y1 > $by2 || $y2 < $ay1} {
            return "$side rectangle leaves a gap to the rectangles above or below"
        }
    }
    foreach {side thickness} [list below [expr {$by2 - $by1}] above [expr {$ay2 - $ay1}] \
            left [expr {$lx2 - $lx1}] right [expr {$rx2 - $rx1}]] {
        if {$thickness != $width} {
            return "$side rectangle is $thickness nm thick, not $width nm"
        }
    }

    # outline around frame, with NWell margin for ntap
    lassign $outline ox1 oy1 ox2 oy2
    set fx1 [expr {min($bx1, $ax1, $lx1)}]
    set fy1 $by1
    set fx2 [expr {max($bx2, $ax2, $rx2)}]
    set fy2 $ay2
    if {$ox1 >= $ix1 || $oy1 >= $iy1 || $ox2 <= $ix2 || $oy2 <= $iy2} {
        return "outline {[dict get $result outline]} does not enclose the inner box"
    }
    if {$ox1 > $fx1 || $oy1 > $fy1 || $ox2 < $fx2 || $oy2 < $fy2} {
        return "outline {[dict get $result outline]} cuts the metal frame"
    }
    if {[dict get $p type] eq "ntap" && !($ox1 < $fx1 && $oy1 < $fy1 && $ox2 > $fx2 && $oy2 > $fy2)} {
        return "ntap outline {[dict get $result outline]} leaves no NWell margin around the frame"
    }
    return ""
}

#------------------------------------------------------------------------------
# Case kinds
#------------------------------------------------------------------------------

proc refused {name words parameters {known ""}} {
    load scratch_ring_$name -silent
    refusal $name guard_ring $words [list reach::guard_ring {*}$parameters] $known
}

proc accepted {name parameters {known ""}} {
    load scratch_ring_$name -silent
    if {[catch {reach::guard_ring {*}$parameters} result]} {
        verdict $name "refused {$parameters}: $result" $known
    } else {
        verdict $name [ring_problem $result $parameters] $known
    }
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

run_cases scratch_ring {
    foreach {name words parameters} {
        type_nwell                  "type 'nwell' is not one of"                     {type nwell}
        width_under_minimum         "width 0.29 um is under the minimum of 0.3 um"   {width 0.29}
        rows_zero                   "rows 0 is outside 1 to 2"                       {rows 0}
        rows_three                  "rows 3 is outside 1 to 2"                       {rows 3}
        two_rows_narrow             "cannot hold 2 contact rows"                     {width 0.4 rows 2}
        inner_three_values          "inner must be a box"                            {inner {0 0 1}}
        inner_not_number            "inner box value 'x' is not a number"            {inner {0 0 x 1}}
        inner_narrow                "is under 0.3 um on a side"                      {inner {0 0 0.2 1}}
    } {
        refused $name $words $parameters
    }

    foreach {name parameters} {
        width_minimum       {type ptap width 0.3}
        two_rows_wide       {type ptap width 0.64 rows 2}
        ptap_frame          {type ptap inner {-1 0.5 2 2.5}}
        ntap_margin         {type ntap inner {0 0 1.5 1}}
        ntap_two_rows       {type ntap width 0.64 rows 2 inner {0 0 1 1}}
        inner_minimum       {type ptap inner {0 0 0.3 0.3}}
    } {
        accepted $name $parameters
    }

    # The side test subtracts microns in floating point with no margin,
    # so a box exactly 0.3 um wide fails at some positions.
    accepted inner_minimum_offset {type ptap inner {1.1 0 1.4 1}}
}
