#------------------------------------------------------------------------------
# route.tcl: grid maze router on Metal2 and Metal3
#------------------------------------------------------------------------------

# Metal2 runs up and down only and Metal3 across only, on a grid of
# tracks that also holds a line through each small terminal.  Every wire
# is kept its space from every shape of another net as it is laid, so a
# route that the router returns needs no later clean-up.  All geometry
# is in nm.

namespace eval reach::route {
    variable rules {
        wire_half    100  "Metal2 and Metal3 width 0.2 um (M2.a, M3.a), halved"
        pad_half     100  "via landing half width: Magic's 0.2 um contact (V1.a, V2.a)"
        metal1_half  105  "Metal1 landing of a Via1, half width: the contact with 5 nm round it (V1.c)"
        pad_long     145  "via landing half length: the contact with its 0.045 um end overlap (V1.c1, V2.c1)"
        cut_half     100  "Magic's via contact, halved"
        metal_space  210  "Metal2 and Metal3 space (M2.b, M3.b)"
        wide_space   240  "space to a shape wider than 0.39 um over a run of 1 um (M2.e, M3.e), taken at any run"
        metal1_space 220  "Metal1 space to a shape wider than 0.3 um (M1.e), taken at any run"
        metal1_narrow 180 "Metal1 space (M1.b)"
        cut_space    220  "Via1 and Via2 space (V1.b, V2.b), taken between contacts"
        pitch        420  "track pitch: wire width and space, 10 nm over"
        least_run    720  "shortest wire: Metal2 and Metal3 area (M2.d, M3.d) at 0.2 um width"
        bucket        50  "cost step of the search queue in nm"
        merge         10  "forced lines this close are one"
        via_cost     1600 "cost of a via in nm of wire"
        crowd_cost   3000 "cost of a node beside another net's small Metal1 terminal"
        crowd_reach   600 "distance from such a terminal within which the cost applies"
        reach        20000 "largest search radius in nm past the box of a net's terminals"
    }
    variable layers {1 8  2 10  3 30  v1 19  v2 29}
}

proc reach::route::rule {name} {
    variable rules
    return [reach::table_value $rules $name "routing rule"]
}

#------------------------------------------------------------------------------
# Grid
#------------------------------------------------------------------------------

# Tracks at the pitch through a given origin, with each forced line in
# place of the tracks nearer to it than the pitch, and forced lines a few
# nm apart taken as one
proc reach::route::lines {low high origin forced} {
    set pitch [rule pitch]
    set merged {}
    foreach line [lsort -integer -unique $forced] {
        if {[llength $merged] && $line - [lindex $merged end] <= [rule merge]} continue
        lappend merged $line
    }
    set forced $merged
    set result $forced
    set start [expr {$origin - $pitch * (($origin - $low) / $pitch)}]
    for {set value $start} {$value <= $high} {incr value $pitch} {
        set near 0
        foreach line $forced {
            if {abs($line - $value) < $pitch} { set near 1; break }
        }
        if {!$near} { lappend result $value }
    }
    return [lsort -integer -unique $result]
}

# A new grid over a box, symmetric about the vertical axis through
# origin x.  Forced columns and rows are mirrored by the caller if the
# layout is to be.
proc reach::route::grid {box origin forced_x forced_y} {
    variable columns
    variable rows
    variable blocked
    variable axis
    lassign $box x1 y1 x2 y2
    lassign $origin ox oy
    set axis $ox
    set columns [lines $x1 $x2 $ox $forced_x]
    set rows    [lines $y1 $y2 $oy $forced_y]
    variable crowded
    array unset blocked
    array set blocked {}
    array unset crowded
    array set crowded {}
    return [list [llength $columns] [llength $rows]]
}

# Index range of the lines that fall inside low to high
proc reach::route::span {lines low high} {
    set first -1
    set last -2
    set index 0
    foreach value $lines {
        if {$value >= $low && $first < 0} { set first $index }
        if {$value <= $high} { set last $index }
        incr index
    }
    if {$first < 0} { return {0 -1} }
    return [list $first $last]
}

#------------------------------------------------------------------------------
# Geometry of a grid element
#------------------------------------------------------------------------------

# Elements: e2 (Metal2 from row j to j+1), e3 (Metal3 from column i to
# i+1), v2 (Via2 with both landings), v1 and w1 (Via1 with its Metal1
# landing upright or across, and its Metal2 landing).  Returns
# {layer box ...}.
proc reach::route::shapes {element i j} {
    variable columns
    variable rows
    set w [rule wire_half]
    set p [rule pad_half]
    set l [rule pad_long]
    set c [rule cut_half]
    set x [lindex $columns $i]
    set y [lindex $rows $j]
    switch $element {
        e2 {
            set top [lindex $rows [expr {$j + 1}]]
            return [list 2 [list [expr {$x - $w}] [expr {$y - $w}] [expr {$x + $w}] [expr {$top + $w}]]]
        }
        e3 {
            set right [lindex $columns [expr {$i + 1}]]
            return [list 3 [list [expr {$x - $w}] [expr {$y - $w}] [expr {$right + $w}] [expr {$y + $w}]]]
        }
        v2 {
            return [list 2 [list [expr {$x - $p}] [expr {$y - $l}] [expr {$x + $p}] [expr {$y + $l}]] \
                         3 [list [expr {$x - $l}] [expr {$y - $p}] [expr {$x + $l}] [expr {$y + $p}]] \
                         v2 [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
        }
        v1 - w1 {
            set m $l
            set q [rule metal1_half]
            if {$element eq "w1"} {
                set metal1 [list [expr {$x - $l}] [expr {$y - $q}] [expr {$x + $l}] [expr {$y + $q}]]
            } else {
                set metal1 [list [expr {$x - $q}] [expr {$y - $l}] [expr {$x + $q}] [expr {$y + $l}]]
            }
            return [list 1 $metal1 \
                         2 [list [expr {$x - $p}] [expr {$y - $m}] [expr {$x + $p}] [expr {$y + $m}]] \
                         v1 [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
        }
    }
    error "reach::route: no element $element"
}

# Space that a shape keeps to a shape of the same layer, the larger one
# next to a shape wider than 0.39 um
proc reach::route::space {layer box} {
    lassign $box x1 y1 x2 y2
    set wide [expr {min($x2 - $x1, $y2 - $y1) > ($layer eq "1" ? 300 : 390)}]
    switch $layer {
        1       { return [rule [expr {$wide ? "metal1_space" : "metal1_narrow"}]] }
        v1 - v2 { return [rule cut_space] }
        default { return [rule [expr {$wide ? "wide_space" : "metal_space"}]] }
    }
}

# Gaps between two boxes in x and y, negative where they overlap
proc reach::route::gaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($bx1 - $ax2, $ax1 - $bx2)}] [expr {max($by1 - $ay2, $ay1 - $by2)}]]
}

proc reach::route::near {a b space} {
    lassign [gaps $a $b] dx dy
    return [expr {$dx < $space && $dy < $space}]
}

#------------------------------------------------------------------------------
# Obstacles
#------------------------------------------------------------------------------

# Each grid element keeps the owners that limit it: a net that alone may
# use it (it would come near that net's metal), or # and the net for none
# (a via that would come near that net's via without lying exactly on
# it, because Magic would cut two overlapping vias too close).  A
# shape of unknown net "" gives # alone.
proc reach::route::obstacle {layer box net} {
    variable columns
    variable rows
    variable blocked
    set space [space $layer $box]
    set margin [expr {$space + [rule pad_long] + [rule pitch]}]
    lassign $box x1 y1 x2 y2
    lassign [span $columns [expr {$x1 - $margin}] [expr {$x2 + $margin}]] i1 i2
    lassign [span $rows [expr {$y1 - $margin}] [expr {$y2 + $margin}]] j1 j2
    set elements [dict get {1 {v1 w1} 2 {e2 v2 v1 w1} 3 {e3 v2} v1 {v1 w1} v2 {v2}} $layer]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            foreach element $elements {
                if {$element eq "e2" && $j + 1 >= [llength $rows]} continue
                if {$element eq "e3" && $i + 1 >= [llength $columns]} continue
                foreach {part shape} [shapes $element $i $j] {
                    if {$part ne $layer} continue
                    lassign [gaps $shape $box] dx dy
                    if {$dx >= $space || $dy >= $space} continue
                    if {$net ne "" && ![string match v* $layer]} {
                        set owner $net
                    } elseif {$shape eq $box && $net ne ""} {
                        set owner $net
                    } else {
                        set owner #$net
                    }
                    lappend blocked($element,$i,$j) $owner
                }
            }
        }
    }
}

# Takes a routed net's wires out of the obstacles again.
proc reach::route::unroute {net} {
    variable blocked
    foreach key [array names blocked] {
        set kept [lsearch -all -inline -not -exact $blocked($key) $net]
        set kept [lsearch -all -inline -not -exact $kept #$net]
        if {[llength $kept]} { set blocked($key) $kept } else { unset blocked($key) }
    }
}

# Nets whose wires close the elements round a point
proc reach::route::blockers {x y radius} {
    variable columns
    variable rows
    variable blocked
    lassign [span $columns [expr {$x - $radius}] [expr {$x + $radius}]] i1 i2
    lassign [span $rows [expr {$y - $radius}] [expr {$y + $radius}]] j1 j2
    set result {}
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            foreach element {e2 e3 v2} {
                if {![info exists blocked($element,$i,$j)]} continue
                foreach owner $blocked($element,$i,$j) {
                    if {[llength $owner] != 1} continue
                    set owner [string trimleft $owner #]
                    if {$owner ne "" && $owner ni $result} { lappend result $owner }
                }
            }
        }
    }
    return $result
}

# Metal3 is closed to every net but the allowed ones over a region.
proc reach::route::keepout {box allowed} {
    variable columns
    variable rows
    variable blocked
    lassign $box x1 y1 x2 y2
    set reach [rule pad_long]
    lassign [span $columns [expr {$x1 - $reach}] [expr {$x2 + $reach}]] i1 i2
    lassign [span $rows [expr {$y1 - $reach}] [expr {$y2 + $reach}]] j1 j2
    for {set i [expr {max(0, $i1 - 1)}]} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            foreach element {e3 v2} {
                if {$element eq "e3" && $i + 1 >= [llength $columns]} continue
                foreach {part shape} [shapes $element $i $j] {
                    if {$part == 3 && [near $shape $box 0]} {
                        lappend blocked($element,$i,$j) [list keepout $allowed]
                        break
                    }
                }
            }
        }
    }
}

proc reach::route::open {element i j net} {
    variable blocked
    if {![info exists blocked($element,$i,$j)]} { return 1 }
    foreach owner $blocked($element,$i,$j) {
        if {[llength $owner] == 2} {
            if {$net ni [lindex $owner 1]} { return 0 }
        } elseif {$owner ne $net} {
            return 0
        }
    }
    return 1
}

#------------------------------------------------------------------------------
# Terminals
#------------------------------------------------------------------------------

# Grid nodes through which a route can reach a terminal shape, as a dict
# of node {i j layer} to the access drawn there: none on the terminal's
# own Metal2 or Metal3, v1 or w1 for a Via1 down to its Metal1.
proc reach::route::access {net layer box} {
    variable columns
    variable rows
    set w [expr {$layer == 1 ? 0 : [rule wire_half] - [rule merge]}]
    lassign $box x1 y1 x2 y2
    set result [dict create]
    lassign [span $columns [expr {$x1 + $w}] [expr {$x2 - $w}]] i1 i2
    lassign [span $rows [expr {$y1 + $w}] [expr {$y2 - $w}]] j1 j2
    set long [expr {2 * [rule pad_long]}]
    set short [expr {2 * [rule metal1_half]}]
    set holds [expr {$x2 - $x1 >= $long && $y2 - $y1 >= $short || $x2 - $x1 >= $short && $y2 - $y1 >= $long}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            switch $layer {
                1 {
                    set order [expr {$x2 - $x1 > $y2 - $y1 ? {w1 v1} : {v1 w1}}]
                    foreach element $order {
                        # A landing that fits in the terminal stays in it,
                        # so that it leaves no step next to its own metal.
                        lassign [lindex [shapes $element $i $j] 1] px1 py1 px2 py2
                        set fits [expr {$px2 - $px1 <= $x2 - $x1 && $py2 - $py1 <= $y2 - $y1}]
                        if {($fits || $holds) && ($px1 < $x1 || $px2 > $x2) && $px2 - $px1 <= $x2 - $x1} continue
                        if {($fits || $holds) && ($py1 < $y1 || $py2 > $y2) && $py2 - $py1 <= $y2 - $y1} continue
                        if {$holds && !$fits} continue

                        # One narrower than its landing is met on its middle.
                        if {$px2 - $px1 > $x2 - $x1 && abs($px1 + $px2 - $x1 - $x2) > 10} continue
                        if {$py2 - $py1 > $y2 - $y1 && abs($py1 + $py2 - $y1 - $y2) > 10} continue
                        if {[open $element $i $j $net]} {
                            dict set result [list $i $j 2] $element
                            break
                        }
                    }
                }
                2 - 3 {
                    dict set result [list $i $j $layer] none
                }
            }
        }
    }
    return $result
}

# One Via1 landing of each Metal1 terminal, the one nearest its centre,
# is held for its net before any net is routed, so that an earlier net
# cannot run over it.
proc reach::route::reserve {net terminals} {
    variable columns
    variable rows
    variable crowded
    foreach terminal $terminals {
        set first [lsearch -exact -inline -index 0 [lmap {layer box} $terminal {list $layer $box}] 1]
        if {$first eq ""} continue
        lassign [lindex $first 1] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set best ""
        foreach {layer box} $terminal {
            if {$layer != 1} continue
            dict for {node element} [access $net $layer $box] {
                lassign $node i j
                set distance [expr {hypot([lindex $columns $i] - $cx, [lindex $rows $j] - $cy)}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $element $i $j]
                }
            }
        }
        if {$best eq ""} continue
        lassign $best - element i j
        foreach {part shape} [shapes $element $i $j] {
            if {$part in {1 2}} { obstacle $part $shape $net }
        }

        # Other nets pay to pass beside a small terminal.
        if {$x2 - $x1 > 1500 || $y2 - $y1 > 1500} continue
        set reach [rule crowd_reach]
        lassign [span $columns [expr {$x1 - $reach}] [expr {$x2 + $reach}]] i1 i2
        lassign [span $rows [expr {$y1 - $reach}] [expr {$y2 + $reach}]] j1 j2
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                foreach layer {2 3} { lappend crowded([list $i $j $layer]) $net }
            }
        }
    }
}

#------------------------------------------------------------------------------
# Search
#------------------------------------------------------------------------------

# Moves from a node: along its layer's direction, or by Via2 to the
# other layer.  Returns {node element i j length}.
proc reach::route::moves {node} {
    variable columns
    variable rows
    lassign $node i j layer
    set result {}
    if {$layer == 2} {
        if {$j + 1 < [llength $rows]} {
            lappend result [list [list $i [expr {$j + 1}] 2] e2 $i $j \
                [expr {[lindex $rows [expr {$j + 1}]] - [lindex $rows $j]}]]
        }
        if {$j > 0} {
            lappend result [list [list $i [expr {$j - 1}] 2] e2 $i [expr {$j - 1}] \
                [expr {[lindex $rows $j] - [lindex $rows [expr {$j - 1}]]}]]
        }
        lappend result [list [list $i $j 3] v2 $i $j [rule via_cost]]
    } else {
        if {$i + 1 < [llength $columns]} {
            lappend result [list [list [expr {$i + 1}] $j 3] e3 $i $j \
                [expr {[lindex $columns [expr {$i + 1}]] - [lindex $columns $i]}]]
        }
        if {$i > 0} {
            lappend result [list [list [expr {$i - 1}] $j 3] e3 [expr {$i - 1}] $j \
                [expr {[lindex $columns $i] - [lindex $columns [expr {$i - 1}]]}]]
        }
        lappend result [list [list $i $j 2] v2 $i $j [rule via_cost]]
    }
    return $result
}

# Cheapest path from any node of the tree to any node of the targets,
# inside a window, by Dijkstra's search over a bucket queue.  A state is
# a node with the last via of its path while that via lies within the
# cut space, so that a jog between close lines cannot put two vias of one
# path too near.  Returns the nodes from target back to tree, or {}.
proc reach::route::search {net tree targets window kinds} {
    variable crowded
    variable columns
    variable rows
    lassign $window i1 j1 i2 j2
    set step [rule bucket]
    set crowd [rule crowd_cost]
    set reach [expr {2 * [rule cut_half] + [rule cut_space]}]
    array set cost {}
    array set from {}
    array set bucket {}
    array set done {}
    foreach node $tree {
        set state [list $node {}]
        set cost($state) 0
        set from($state) ""
        lappend bucket(0) $state
    }
    set level 0
    set top 0
    while {$level <= $top} {
        if {![info exists bucket($level)]} { incr level; continue }
        set states $bucket($level)
        unset bucket($level)
        foreach state $states {
            if {[info exists done($state)]} continue
            set done($state) 1
            lassign $state node last
            if {[dict exists $targets $node]} {
                set path {}
                while {$state ne ""} {
                    lappend path [lindex $state 0]
                    set state $from($state)
                }
                return $path
            }

            # A Via1 landing is left on Metal2, whose wire gives it its
            # area, never straight up by Via2.
            set landing [expr {[dict exists $kinds $node] && [dict get $kinds $node] ne "none"}]
            set here $cost($state)
            foreach move [moves $node] {
                lassign $move next element i j length
                if {$element eq "v2" && ($landing && $from($state) eq "" || [dict exists $targets $next]
                        && [dict exists $kinds $next] && [dict get $kinds $next] ne "none")} continue
                lassign $next ni nj
                if {$ni < $i1 || $ni > $i2 || $nj < $j1 || $nj > $j2} continue
                if {![open $element $i $j $net]} continue

                set x [lindex $columns $ni]
                set y [lindex $rows $nj]
                if {$element eq "v2"} {
                    if {[near_via from $state $x $y $reach]} continue
                    set kept [list $x $y]
                } elseif {$last ne "" && (abs([lindex $last 0] - $x) < $reach
                        && abs([lindex $last 1] - $y) < $reach)} {
                    set kept $last
                } else {
                    set kept {}
                }
                set following [list $next $kept]
                if {[info exists done($following)]} continue
                set total [expr {$here + $length}]
                if {[info exists crowded($next)]} {
                    foreach owner $crowded($next) {
                        if {$owner ne $net} { incr total $crowd; break }
                    }
                }
                if {![info exists cost($following)] || $total < $cost($following)} {
                    set cost($following) $total
                    set from($following) $state
                    set slot [expr {$total / $step}]
                    lappend bucket($slot) $following
                    if {$slot > $top} { set top $slot }
                }
            }
        }
        if {![info exists bucket($level)]} { incr level }
    }
    return {}
}

# True when a via of the path that ends in a state, within its last
# steps, lies within reach of x y.  A path that turns back could
# otherwise leave the state's memory of its last via and return.
proc reach::route::near_via {links state x y reach} {
    upvar 1 $links from
    variable columns
    variable rows
    set count 0
    while {$state ne "" && [incr count] < 40} {
        set before $from($state)
        if {$before eq ""} break
        lassign [lindex $state 0] i j layer
        if {[lindex $before 0 2] != $layer
                && abs([lindex $columns $i] - $x) < $reach && abs([lindex $rows $j] - $y) < $reach} {
            return 1
        }
        set state $before
    }
    return 0
}

#------------------------------------------------------------------------------
# Nets
#------------------------------------------------------------------------------

# Routes one net over its terminals, each a list of {layer box}, and
# returns its drawing as {layer box ...} with layers 1, 2, 3, v1 and v2.
# The tree grows from the first terminal to the nearest unjoined one
# each time.  Paths given as hints (those of a net's mirror image) are
# mirrored about the grid's axis and taken first, each one that is free
# and joins the tree to a terminal.  A net with a partner holds the
# mirror image of each of its paths for the partner, so that it does not
# take the partner's place.  A net that cannot be joined is refused with
# its terminals.
proc reach::route::net {net terminals {hints {}} {partner ""}} {
    variable columns
    variable rows
    variable paths
    set who "reach::route $net"
    set reaches {}
    set all {}
    if {[llength $terminals] < 2} {
        reach::fail $who "a net needs two terminals, not [llength $terminals]"
    }
    foreach terminal $terminals {
        if {[llength $terminal] < 2 || [llength $terminal] % 2} {
            reach::fail $who "terminal '$terminal' is not a list of layer and box"
        }
        foreach {layer box} $terminal {
            set numbers [expr {[llength $box] == 4}]
            foreach value $box {
                if {![string is integer -strict $value]} { set numbers 0 }
            }
            if {$layer ni {1 2 3} || !$numbers
                    || [lindex $box 0] >= [lindex $box 2] || [lindex $box 1] >= [lindex $box 3]} {
                reach::fail $who "terminal piece '$layer {$box}' is no layer 1, 2 or 3 with a box x1 y1 x2 y2"
            }
        }
    }
    foreach terminal $terminals {
        set nodes [dict create]
        foreach {layer box} $terminal {
            set nodes [dict merge $nodes [access $net $layer $box]]
            lappend all $box
        }
        if {![dict size $nodes]} {
            lassign [lindex $terminal 1] x1 y1 x2 y2
            variable unjoined [list [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]]
            reach::fail $who "terminal at [lmap v [lindex $terminal 1] {reach::um $v}] um has no free grid node"
        }
        lappend reaches $nodes
    }
    lassign [reach::box_union $all] x1 y1 x2 y2
    set far [rule reach]
    lassign [span $columns [expr {$x1 - $far}] [expr {$x2 + $far}]] i1 i2
    lassign [span $rows [expr {$y1 - $far}] [expr {$y2 + $far}]] j1 j2
    set window [list $i1 $j1 $i2 $j2]

    # Mirrored hints, and the terminal where the first of them starts
    set mirrored {}
    foreach hint $hints {
        set path [lmap node $hint {mirror_node $node}]
        if {"" ni $path} { lappend mirrored $path }
    }
    if {[llength $mirrored]} {
        set start [lindex $mirrored 0 end]
        set index 0
        foreach nodes $reaches {
            if {[dict exists $nodes $start]} {
                set reaches [concat [list $nodes] [lreplace $reaches $index $index]]
                break
            }
            incr index
        }
    }

    # Access kind of every node of a joined terminal, none, v1 or w1
    set kinds [lindex $reaches 0]
    set tree [dict keys $kinds]
    set left [lrange $reaches 1 end]
    set drawing {}
    set drops {}
    set paths($net) {}

    foreach path $mirrored {
        if {[lindex $path end] ni $tree} continue
        set joined -1
        set index 0
        foreach nodes $left {
            if {[dict exists $nodes [lindex $path 0]]} { set joined $index; break }
            incr index
        }
        if {$joined < 0} continue
        set free 1
        foreach element [elements $path] {
            if {![open {*}$element $net]} { set free 0; break }
        }
        if {$free} {
            take $net $path $joined $partner
        }
    }

    while {[llength $left]} {
        set targets [dict create]
        set index 0
        foreach nodes $left {
            dict for {node value} $nodes {
                dict set targets $node $index
            }
            incr index
        }
        set all_kinds $kinds
        foreach nodes $left { set all_kinds [dict merge $all_kinds $nodes] }
        set path [search $net $tree $targets $window $all_kinds]
        if {![llength $path]} {
            set places [lmap nodes [concat [list $kinds] $left] {
                lassign [lindex [dict keys $nodes] 0] i j
                format "%s %s" [reach::um [lindex $columns $i]] [reach::um [lindex $rows $j]]
            }]
            variable unjoined [lmap place $places {lmap v $place {reach::nm $v}}]
            reach::fail $who "no route joins the terminals at [join [lrange $places 1 end] {, }] um to those joined from [lindex $places 0] um"
        }
        take $net $path [dict get $targets [lindex $path 0]] $partner
    }
    foreach drop $drops {
        lassign $drop node element
        lassign $node i j
        foreach {layer box} [shapes $element $i $j] {
            obstacle $layer $box $net
            lappend drawing $layer $box
        }
    }

    # Gaps under the space between two shapes of the net on one layer
    # are filled, because the rules hold them against one net too.  A
    # cell's Metal1 is read as the boxes round its polygons, whose gaps
    # are not real, so it takes no part.
    set own $drawing
    foreach terminal $terminals {
        foreach {layer box} $terminal {
            if {$layer != 1} { lappend own $layer $box }
        }
    }
    set fills [fill_gaps $own $drawing]
    foreach {layer box} $fills {
        obstacle $layer $box $net
    }
    return [concat $drawing $fills]
}

# Boxes that close every gap narrower than the metal space between a
# drawn shape and any other shape of the same net and layer
proc reach::route::fill_gaps {own drawn} {
    set result {}
    foreach {layer a} $drawn {
        if {$layer ni {1 2 3}} continue
        set space [expr {$layer == 1 ? [rule metal1_narrow] : [rule metal_space]}]
        foreach {other b} $own {
            if {$other != $layer || $a eq $b} continue
            lassign [gaps $a $b] dx dy
            if {$dx >= $space || $dy >= $space || ($dx <= 0 && $dy <= 0)} continue
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            if {$dx > 0 && $dy <= 0} {
                set box [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
            } elseif {$dy > 0 && $dx <= 0} {
                set box [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
            } else {
                set box [list [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
            }
            lassign $box x1 y1 x2 y2
            if {$x2 - $x1 < 200} {
                set middle [expr {($x1 + $x2) / 2}]
                set x1 [expr {$middle - 100}]
                set x2 [expr {$middle + 100}]
            }
            if {$y2 - $y1 < 200} {
                set middle [expr {($y1 + $y2) / 2}]
                set y1 [expr {$middle - 100}]
                set y2 [expr {$middle + 100}]
            }
            lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# Joins a path, from the terminal of index joined in the caller's left
# list back to its tree, to the net being routed in the caller.
proc reach::route::take {net path joined partner} {
    variable paths
    variable axis
    upvar 1 kinds kinds tree tree left left drops drops drawing drawing
    set reached [lindex $left $joined]
    set kinds [dict merge $kinds $reached]
    foreach end [list [lindex $path 0] [lindex $path end]] {
        if {[dict exists $kinds $end] && [dict get $kinds $end] ne "none"
                && [lsearch -exact -index 0 $drops $end] < 0} {
            lappend drops [list $end [dict get $kinds $end]]
        }
    }
    set piece [draw_path $path]
    foreach {layer box} $piece {
        obstacle $layer $box $net
        if {$partner ne ""} {
            lassign $box x1 y1 x2 y2
            obstacle $layer [list [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2] $partner
        }
    }
    lappend drawing {*}$piece
    lappend tree {*}$path {*}[dict keys [dict filter $reached value none]]
    set left [lreplace $left $joined $joined]
    lappend paths($net) $path
}

# Grid elements that a path of nodes uses, as {element i j}
proc reach::route::elements {path} {
    set result {}
    set last [lindex $path 0]
    foreach node [lrange $path 1 end] {
        lassign $last ai aj al
        lassign $node bi bj bl
        if {$al != $bl} {
            lappend result [list v2 $ai $aj]
        } elseif {$al == 2} {
            lappend result [list e2 $ai [expr {min($aj, $bj)}]]
        } else {
            lappend result [list e3 [expr {min($ai, $bi)}] $aj]
        }
        set last $node
    }
    return $result
}

# Node at the mirror image of a node about the grid's axis, or "" where
# the grid has no column within the merging distance of it
proc reach::route::mirror_node {node} {
    variable columns
    variable axis
    lassign $node i j layer
    set x [expr {2 * $axis - [lindex $columns $i]}]
    set index [lsearch -bisect -integer -sorted $columns $x]
    foreach candidate [list $index [expr {$index + 1}]] {
        if {$candidate >= 0 && $candidate < [llength $columns]
                && abs([lindex $columns $candidate] - $x) <= [rule merge]} {
            return [list $candidate $j $layer]
        }
    }
    return ""
}

# Shapes of a path: one wire a straight run, one via a change of layer
proc reach::route::draw_path {path} {
    set result {}
    set run [list [lindex $path 0]]
    foreach node [lrange $path 1 end] {
        set last [lindex $run end]
        if {[lindex $node 2] == [lindex $last 2]} {
            lappend run $node
            continue
        }
        lappend result {*}[wire $run]
        lassign $last i j
        lappend result {*}[shapes v2 $i $j]
        set run [list $node]
    }
    lappend result {*}[wire $run]
    return $result
}

proc reach::route::wire {run} {
    variable columns
    variable rows
    if {[llength $run] < 2} { return {} }
    set w [rule wire_half]
    lassign [lindex $run 0] ai aj layer
    lassign [lindex $run end] bi bj
    set x1 [expr {min([lindex $columns $ai], [lindex $columns $bi]) - $w}]
    set x2 [expr {max([lindex $columns $ai], [lindex $columns $bi]) + $w}]
    set y1 [expr {min([lindex $rows $aj], [lindex $rows $bj]) - $w}]
    set y2 [expr {max([lindex $rows $aj], [lindex $rows $bj]) + $w}]

    # A short run grows at both ends to the least length for its area.
    set short [expr {[rule least_run] - ($layer == 2 ? $y2 - $y1 : $x2 - $x1)}]
    if {$short > 0} {
        set half [expr {($short + 1) / 2}]
        if {$layer == 2} {
            set y1 [expr {$y1 - $half}]
            set y2 [expr {$y2 + $half}]
        } else {
            set x1 [expr {$x1 - $half}]
            set x2 [expr {$x2 + $half}]
        }
    }
    return [list $layer [list $x1 $y1 $x2 $y2]]
}
