#------------------------------------------------------------------------------
# ring_draw.tcl: drawing steps shared by the guard-ring check cases
#------------------------------------------------------------------------------

set case_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $case_root mag lib cells.tcl]

# Flatten the draft into the case cell, label it and write its GDS.
proc case_finish {name labels} {
    reach::finish $name ${name}_draft $labels {build tests checks}
}

# Box of a finger placed with its gate centre at x y, in nm
proc finger_box {info key x y} {
    lassign [dict get $info $key] x1 y1 x2 y2
    set dx [expr {$x - [dict get $info gate_x]}]
    set dy [expr {$y - [dict get $info centre_y]}]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc box_um {box} {
    return [lmap value $box {reach::um $value}]
}

# Remove the tap diffusion from the right side of a ring: step nm across
# its middle, the whole side, or the lower corner, which leaves the lower
# and right sides touching at one point.  The Metal1 stays whole, so only
# the diffusion is open.
proc cut_ring {ring step} {
    lassign [lmap value [lrange [lindex [dict get $ring metal] 3] 1 end] {reach::nm $value}] \
        x1 y1 x2 y2
    switch $step {
        side {}
        corner {
            set y2 $y1
            set y1 [reach::nm [lindex [dict get $ring metal] 0 2]]
        }
        default {
            set y1 [expr {($y1 + $y2) / 2}]
            set y2 [expr {$y1 + $step}]
        }
    }
    reach::at $x1 $y1 $x2 $y2
    erase psd,psc,nsd,nsc
}

# Labels: one net a side of the ring metal, on Metal1, or on a Metal2 pad
# over the side with a via (pad via) or without one (pad floating)
proc ring_labels {ring nets {pad none}} {
    set labels {}
    foreach net $nets side [lrange [dict get $ring metal] 0 [expr {[llength $nets] - 1}]] {
        lassign $side layer x1 y1 x2 y2
        if {$pad ne "none"} {
            set x [reach::nm [expr {($x1 + $x2) / 2.0}]]
            set y [reach::nm [expr {($y1 + $y2) / 2.0}]]
            if {$pad eq "via"} {
                reach::via via1 $x $y
            }
            reach::draw metal2 [expr {$x - 400}] [expr {$y - 150}] [expr {$x + 400}] [expr {$y + 150}]
            set side [concat metal2 [box_um [list [expr {$x - 400}] [expr {$y - 150}] \
                [expr {$x + 400}] [expr {$y + 150}]]]]
        }
        lappend labels $net $side
    }
    return $labels
}

#------------------------------------------------------------------------------
# NMOS finger in a substrate ring
#------------------------------------------------------------------------------

# place: inside, edge (diffusion on the inner edge of the ring) or
#        outside (offset nm beyond the outer edge)
# gap:   width in nm of a cut across the ring diffusion, corner, or 0
# cross: GatPoly strip across the right side of the ring
proc nmos_case {name args} {
    set p [reach::options nmos_case {nets VSS pad none place inside offset 5 \
        gap 0 cross 0} $args]
    dict with p {}
    load ${name}_draft -silent
    set finger [reach::device nmos 1.0 0.13 top]
    switch $place {
        inside {
            reach::place $finger 0 0
            set inner [reach::grow [box_um [finger_box $finger cell 0 0]] 0.3]
            set ring [reach::guard_ring type ptap inner $inner]
        }
        edge {
            set ring [reach::guard_ring type ptap inner {0 -1 3 3}]
            lassign [dict get $finger diffusion] dx1
            reach::place $finger [expr {[dict get $finger gate_x] - $dx1}] 1000
        }
        outside {
            set ring [reach::guard_ring type ptap inner {0 0 2 2}]
            set edge [reach::nm [lindex [dict get $ring outline] 2]]
            lassign [dict get $finger diffusion] dx1
            reach::place $finger [expr {$edge + $offset + [dict get $finger gate_x] - $dx1}] 1000
        }
    }
    if {$gap ne "0"} {
        cut_ring $ring $gap
    }
    if {$cross} {
        lassign [lmap value [lrange [lindex [dict get $ring metal] 3] 1 end] {reach::nm $value}] \
            x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        reach::draw poly [expr {$x1 - 200}] $y [expr {$x2 + 200}] [expr {$y + 130}]
    }
    case_finish $name [ring_labels $ring $nets $pad]
}

# Two substrate rings side by side with left and right fingers in them
proc split_case {name left right} {
    load ${name}_draft -silent
    set finger [reach::device nmos 1.0 0.13 top]
    set labels {}
    set x 0
    foreach count [list $left $right] {
        set start $x
        for {set i 0} {$i < $count} {incr i} {
            reach::place $finger $x 0
            set x [expr {$x + 2000}]
        }
        set inner [reach::grow [box_um [finger_box $finger cell $start 0]] 0.3]
        lassign [box_um [finger_box $finger cell [expr {$x - 2000}] 0]] -> -> right_x
        lset inner 2 [format %.3f [expr {$right_x + 0.3}]]
        set ring [reach::guard_ring type ptap inner $inner]
        lappend labels VSS [lindex [dict get $ring metal] 0]
        set x [expr {$x + 2000}]
    }
    case_finish $name $labels
}

# Lone substrate ring, or with bare set only a labelled Metal1 patch
proc lone_case {name {bare 0}} {
    load ${name}_draft -silent
    if {$bare} {
        reach::draw metal1 0 0 1000 400
        case_finish $name [list VSS {metal1 0 0 1 0.4}]
    } else {
        set ring [reach::guard_ring type ptap inner {0 0 2 2}]
        case_finish $name [ring_labels $ring VSS]
    }
}

#------------------------------------------------------------------------------
# PMOS finger in a well ring, inside a substrate ring
#------------------------------------------------------------------------------

# well: closed, gap (a cut of step nm), side (right side left out), none
#       (NWell without a tap ring) or outside (the ring step nm left of the
#       finger, both in one NWell)
# substrate: 0 leaves out the substrate ring
proc pmos_case {name args} {
    set p [reach::options pmos_case {well closed step 5 supply VDD ground VSS \
        substrate 1} $args]
    dict with p {}
    load ${name}_draft -silent
    set finger [reach::device pmos 1.0 0.13 top]
    reach::place $finger 0 0
    set cell [box_um [finger_box $finger cell 0 0]]
    if {$well eq "outside"} {
        lassign [finger_box $finger diffusion 0 0] dx1 dy1 dx2 dy2
        set edge [expr {$dx1 - $step - 400}]
        set tap [reach::guard_ring type ntap inner [box_um [list [expr {$edge - 1500}] $dy1 $edge $dy2]]]
        lassign [dict get $tap outline] x1 y1 x2 y2
        lassign [reach::grow $cell 0.31] cx1 cy1 cx2 cy2
        set outline [list [expr {min($x1, $cx1)}] [expr {min($y1, $cy1)}] \
            [expr {max($x2, $cx2)}] [expr {max($y2, $cy2)}]]
        reach::draw nwell {*}[lmap value $outline {reach::nm $value}]
    } else {
        set tap [reach::guard_ring type ntap inner [reach::grow $cell 0.3]]
        set outline [dict get $tap outline]
    }
    set labels {}
    if {$substrate} {
        set ring [reach::guard_ring type ptap inner [reach::grow $outline 0.4]]
        set labels [ring_labels $ring $ground]
    }
    switch $well {
        gap  { cut_ring $tap $step }
        side { cut_ring $tap side }
        none {
            foreach side [dict get $tap metal] {
                reach::at {*}[lmap value [lrange $side 1 end] {reach::nm $value}]
                erase nsd,nsc,metal1
            }
        }
    }
    if {$well ne "none"} {
        lappend labels {*}[ring_labels $tap $supply]
    }
    case_finish $name $labels
}

# Leave with a status the driver can see.
proc case_run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
