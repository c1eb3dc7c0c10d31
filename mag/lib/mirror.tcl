#------------------------------------------------------------------------------
# mirror.tcl: current mirror generator and cell builder
#------------------------------------------------------------------------------

# Roles of the unit fingers in one row, r for reference and o for output.
# Reference units sit at the evenly spaced places of the row, rounded away
# from its middle, so the row reads the same from both ends.
proc reach::mirror_row {ratio units} {
    set count  [expr {$units * ($ratio + 1)}]
    set middle [expr {($count - 1) / 2.0}]
    set row [lrepeat $count o]
    for {set k 0} {$k < $units} {incr k} {
        set ideal [expr {($k + 0.5) * ($ratio + 1) - 0.5}]
        set place [expr {$ideal < $middle ? floor($ideal) : ceil($ideal)}]
        lset row [expr {int($place)}] r
    }
    return $row
}

# Source and drain of every finger.  A run of odd length has its drain at
# one end, which needs a diffusion break there; neighbouring odd runs put
# their drains at the same break.  The breaks of the left half are copied
# to the right, and a centre run of odd length gets a break on both sides,
# so that the finger positions stay symmetric about the middle of the row.
proc reach::mirror_fingers {row dummies} {
    set runs {}
    foreach role $row {
        if {[llength $runs] && [lindex $runs end 0] eq $role} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $role 1]
        }
    }
    set count  [llength $runs]
    set centre [expr {$count / 2}]

    # break i lies left of run i
    set sides  [lrepeat $count none]
    set breaks [lrepeat [expr {$count + 1}] 0]
    for {set i 0} {$i < $centre} {incr i} {
        if {[lindex $runs $i 1] % 2 == 0} continue
        if {[lindex $breaks $i]} {
            lset sides $i left
        } else {
            lset sides $i right
            lset breaks [expr {$i + 1}] 1
        }
    }
    for {set i 0} {$i <= $centre} {incr i} {
        lset breaks [expr {$count - $i}] [lindex $breaks $i]
        if {$i == $centre} break
        lset sides [expr {$count - 1 - $i}] \
            [dict get {none none left right right left} [lindex $sides $i]]
    }
    if {[lindex $runs $centre 1] % 2} {
        lset sides $centre right
        lset breaks $centre 1
        lset breaks [expr {$centre + 1}] 1
    }

    set fingers [lrepeat $dummies [dict create half dummy left s right s break 0]]
    foreach run $runs side $sides index [lsearch -all $runs *] {
        lassign $run role length
        set drain d$role
        set region [expr {$side eq "left" ? $drain : "s"}]
        for {set j 0} {$j < $length} {incr j} {
            set right [expr {$region eq "s" ? $drain : "s"}]
            lappend fingers [dict create half $role left $region right $right \
                break [expr {$j == 0 && [lindex $breaks $index]}]]
            set region $right
        }
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend fingers [dict create half dummy left s right s \
            break [expr {$i == 0 && [lindex $breaks end]}]]
    }

    set previous ""
    foreach finger $fingers {
        if {$previous ne "" && ![dict get $finger break]
                && [dict get $previous right] ne [dict get $finger left]} {
            error "reach::mirror: row [join $row {}] joins [dict get $previous right] to [dict get $finger left]"
        }
        set previous $finger
    }
    return $fingers
}

proc reach::mirror_check {p} {
    set who reach::mirror
    reach::mos_check $who $p
    reach::integer $who ratio [dict get $p ratio] 1 8
    reach::integer $who units [dict get $p units] 1 4
    if {[dict get $p ratio] % 2 && [dict get $p units] % 2} {
        reach::fail $who "ratio [dict get $p ratio] needs an even number of reference units to share a centroid in one row, not [dict get $p units]"
    }
}

#------------------------------------------------------------------------------
# Current mirror
#------------------------------------------------------------------------------

# Draws into the edit cell.  Every active gate takes its contact above the
# row and rises to the IN bus, which also collects the reference drains;
# output drains drop to the OUT bus, the mirror image below, and the source
# bus runs on both sides.  Returns the outline and the metal of every
# terminal in um.
proc reach::mirror {args} {
    set p [reach::options reach::mirror {type nmos width 1.0 length 1.0 ratio 1 \
        units 2 dummies 1 origin {0 0}} $args]
    reach::mirror_check $p
    dict with p {}
    lassign $origin ox oy
    set ox [reach::nm $ox]
    set y  [reach::nm $oy]

    set top    [reach::device $type $width $length top]
    set bottom [reach::device $type $width $length bottom]
    set pitch  [dict get $top pitch]
    set halfwidth [dict get $top half_width]

    # channel heights above and below the diffusion
    set above [expr {[lindex [dict get $top polycont] 1] - [dict get $top centre_y]}]
    set below [expr {[dict get $bottom centre_y] - [lindex [dict get $bottom polycont] 3]}]
    set pad   [expr {max($above, $below)}]
    set height [reach::rule pad_height]
    set wire   [reach::rule wire_half]
    set end    [reach::rule via_end]
    set bus1  [expr {$pad + $height + [reach::rule pad_to_bus]}]
    set bus2  [expr {$bus1 + [reach::rule bus_pitch]}]
    set level [dict create in $bus1 out -$bus1 s $bus2]

    # half width of the Metal1 over a gate contact
    lassign [dict get $top polycont] px1 -> px2
    set padhalf [expr {max($end, ($px2 - $px1) / 2 + [reach::rule cont_end])}]

    set row [reach::mirror_row $ratio $units]
    set verticals {}
    set gates {}
    set x [expr {$ox - $pitch}]
    set previous ""
    foreach finger [reach::mirror_fingers $row $dummies] {
        dict with finger {}
        if {$previous eq ""} {
            set x [expr {$x + $pitch}]
            lappend verticals [list $left [expr {$x - $pitch / 2}]]
        } elseif {$break} {
            set x [expr {$x + 2 * $halfwidth + [reach::rule break]}]
            lappend verticals [list $left [expr {$x - $pitch / 2}]]
        } else {
            set x [expr {$x + $pitch}]
        }
        lappend verticals [list $right [expr {$x + $pitch / 2}]]
        lappend gates $x

        # a dummy takes its gate contact below, away from the active ones,
        # and one Metal1 plate ties that gate to the source strips beside it
        if {$half eq "dummy"} {
            reach::place $bottom $x $y
            set base [expr {$y - $below}]
            reach::draw metal1 [expr {$x - $pitch / 2}] [expr {$base - $height}] [expr {$x + $pitch / 2}] $y
        } else {
            reach::place $top $x $y
            set base [expr {$y + $above}]
            reach::draw metal1 [expr {$x - $padhalf}] $base [expr {$x + $padhalf}] [expr {$base + $height}]
            set from [expr {$base + $height / 2}]
            reach::via via1 $x $from
            reach::draw metal2 [expr {$x - $wire}] [expr {$from - $end}] \
                [expr {$x + $wire}] [expr {$y + $bus1 + $end}]
            reach::via via2 $x [expr {$y + $bus1}]
        }
        set previous $half
    }

    # diffusion strips to their buses
    foreach strip $verticals {
        lassign $strip net x
        switch $net {
            s  { reach::riser $x $y -$bus2 $bus2 }
            dr { reach::riser $x $y 0 $bus1 }
            do { reach::riser $x $y -$bus1 0 }
        }
    }

    if {$type eq "pmos"} {
        reach::row_well [list $top $bottom] [lindex $gates 0] [lindex $gates end] $y $halfwidth
    }

    # buses
    set x1 [expr {[tcl::mathfunc::min {*}[lmap v $verticals {lindex $v 1}]] - $end}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap v $verticals {lindex $v 1}]] + $end}]
    set terminals [dict create in {} out {} s {}]
    dict for {net offset} $level {
        set levels [list [expr {$y + $offset}]]
        if {$net eq "s"} { lappend levels [expr {$y - $offset}] }
        foreach by $levels {
            set shape [list metal3 $x1 [expr {$by - $wire}] $x2 [expr {$by + $wire}]]
            reach::draw {*}$shape
            dict lappend terminals $net $shape
        }
    }

    set reach [expr {$halfwidth + ($type eq "pmos" ? [reach::rule well_over] : 0)}]
    set outline [list \
        [expr {min($x1, [lindex $gates 0] - $reach)}] [expr {$y - $bus2 - $end}] \
        [expr {max($x2, [lindex $gates end] + $reach)}] [expr {$y + $bus2 + $end}]]
    set result [dict create outline [lmap v $outline {reach::um $v}]]
    set result [dict merge $result [reach::shapes_um $terminals]]
    return $result
}

#------------------------------------------------------------------------------
# Mirror cells
#------------------------------------------------------------------------------

# Via stack from the end of a source bus down to the Metal1 of a ring side,
# which ties the source to the bulk
proc reach::mirror_tie {bus ring_x} {
    lassign $bus layer x1 y1 x2 y2
    set bx1 [reach::nm $x1]
    set bx2 [reach::nm $x2]
    set cy  [expr {([reach::nm $y1] + [reach::nm $y2]) / 2}]
    set cx  [reach::nm $ring_x]
    set end  [reach::rule via_end]
    set wire [reach::rule wire_half]
    set land [reach::rule tie_landing_half]
    reach::draw metal3 [expr {min($bx1, $cx - $end)}] [expr {$cy - $wire}] \
        [expr {max($bx2, $cx + $end)}] [expr {$cy + $wire}]
    reach::via via2 $cx $cy
    reach::draw metal2 [expr {$cx - $land}] [expr {$cy - $land}] [expr {$cx + $land}] [expr {$cy + $land}]
    reach::via via1 $cx $cy
}

# Sizes and nets come from the cell's schematic: devices XR* are the
# reference units and XO* the output units, one device per finger.
proc reach::build_mirror {cell dummies} {
    global reach_root
    set devices [reach::schematic [file join $reach_root spice $cell.spice] $cell]
    set roles [dict create r {} o {}]
    foreach device $devices {
        if {[regexp -nocase {^x([ro])\d+$} [dict get $device name] -> role]} {
            dict lappend roles [string tolower $role] $device
        } else {
            error "$cell: device [dict get $device name] is not XR<n> or XO<n>"
        }
    }
    set references [dict get $roles r]
    set outputs    [dict get $roles o]
    set units [llength $references]
    if {!$units || [llength $outputs] % $units || ![llength $outputs]} {
        error "$cell: [llength $outputs] output units are no whole multiple of $units reference units"
    }
    set first [lindex $references 0]
    set model [dict get $first model]
    if {![regexp {^sg13_lv_(nmos|pmos)$} $model -> type]} {
        error "$cell: model $model is not sg13_lv_nmos or sg13_lv_pmos"
    }
    lassign [dict get $first nodes] in gate source bulk
    set out [lindex [dict get [lindex $outputs 0] nodes] 0]
    if {$gate ne $in} {
        error "$cell: reference [dict get $first name] is not diode-connected"
    }
    foreach device [concat $references $outputs] {
        foreach key {w l} {
            if {abs([dict get $device params $key] - [dict get $first params $key]) > 1e-6} {
                error "$cell: [dict get $device name] differs in $key"
            }
        }
        if {[dict get $device model] ne $model} {
            error "$cell: [dict get $device name] is not a $model"
        }
        set drain [expr {$device in $references ? $in : $out}]
        if {[dict get $device nodes] ne [list $drain $in $source $bulk]} {
            error "$cell: [dict get $device name] is not on $drain $in $source $bulk"
        }
    }

    set draft ${cell}_draft
    load $draft -silent
    set mirror [reach::mirror type $type \
        width  [format %.3f [dict get $first params w]] \
        length [format %.3f [dict get $first params l]] \
        ratio  [expr {[llength $outputs] / $units}] units $units dummies $dummies]

    set labels [list $in [lindex [dict get $mirror in] 0] $out [lindex [dict get $mirror out] 0]]
    set rings [reach::surround $type $bulk [dict get $mirror outline]]
    lappend labels {*}[dict get $rings labels]

    # a source on the bulk net is tied to the ring at both ends of both buses
    if {$source eq $bulk} {
        foreach side [lrange [dict get $rings bulk metal] 2 3] {
            lassign $side -> sx1 -> sx2
            foreach bus [dict get $mirror s] {
                reach::mirror_tie $bus [expr {($sx1 + $sx2) / 2.0}]
            }
        }
    } else {
        lappend labels $source [lindex [dict get $mirror s] 0]
    }
    reach::finish $cell $draft $labels
}
