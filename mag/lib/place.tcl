#------------------------------------------------------------------------------
# place.tcl: cell outlines, labels and placement from built GDS
#------------------------------------------------------------------------------

namespace eval reach::gds {}

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc reach::gds::real {bytes} {
    binary scan $bytes cu1cu7 head fraction
    set mantissa 0
    foreach byte $fraction {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

proc reach::gds::bounds {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

#------------------------------------------------------------------------------
# Flat cell reader
#------------------------------------------------------------------------------

# Reads one flat cell of a GDS file.  Returns a dict with the cell box,
# its rectangles as {layer datatype x1 y1 x2 y2} and its labels as
# {text layer datatype x y}, all in nm.  A polygon or path is kept as its
# bounding box, which is the conservative side for a spacing check.  An
# instance in the cell is refused, or with skip passed over.
proc reach::gds_cell {path cell {instances refuse}} {
    set who "gds $path"
    if {![file readable $path]} {
        reach::fail $who "cannot read the file"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set position 0
    set scale ""
    set inside 0
    set found 0
    set ended 0
    set shapes {}
    set labels {}
    set element ""
    while {$position < $size} {
        if {$position + 4 > $size || ![binary scan $data @${position}Sucucu length type kind]} {
            reach::fail $who "record header cut off at byte $position"
        }
        if {$position == 0 && ($type != 0x00 || $length != 6)} {
            reach::fail $who "is not a GDS file"
        }
        if {$length < 4 || $position + $length > $size} {
            reach::fail $who "record at byte $position runs past the end of the file"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        # record types: 3 UNITS, 4 ENDLIB, 6 STRNAME, 7 ENDSTR, 8 BOUNDARY,
        # 9 PATH, 10 SREF, 11 AREF, 12 TEXT, 13 LAYER, 14 DATATYPE, 15 WIDTH,
        # 16 XY, 17 ENDEL, 22 TEXTTYPE, 25 STRING, 45 BOX, 46 BOXTYPE
        switch -- $type {
            3 {
                if {[string length $body] != 16} {
                    reach::fail $who "UNITS record is garbled"
                }
                set scale [expr {[reach::gds::real [string range $body 8 15]] * 1e9}]
                if {!($scale > 0)} {
                    reach::fail $who "database unit $scale nm is not positive"
                }
            }
            4 { set ended 1; break }
            6 {
                set name [string trimright $body \0]
                set inside [expr {$name eq $cell}]
                if {$inside} { incr found }
            }
            7 { set inside 0 }
            8 - 9 - 12 - 45 { set element [dict create type $type] }
            10 - 11 {
                if {$inside && $instances ne "skip"} {
                    reach::fail $who "cell $cell holds an instance, and only flat cells are read"
                }
            }
            13 { if {$element ne ""} { dict set element layer [reach::gds::integer $who $body] } }
            14 - 22 - 46 { if {$element ne ""} { dict set element datatype [reach::gds::integer $who $body] } }
            15 {
                if {$element ne "" && [binary scan $body I width]} {
                    dict set element width [expr {abs($width)}]
                }
            }
            16 {
                if {$element ne ""} {
                    if {[string length $body] % 8 || ![string length $body]} {
                        reach::fail $who "XY record is garbled"
                    }
                    binary scan $body I* points
                    dict set element points $points
                }
            }
            25 { if {$element ne ""} { dict set element string [string trimright $body \0] } }
            17 {
                if {$inside && $element ne ""} {
                    reach::gds::keep $who $element
                }
                set element ""
            }
        }
    }
    if {!$ended} {
        reach::fail $who "ends without ENDLIB"
    }
    if {$scale eq ""} {
        reach::fail $who "has no UNITS record"
    }
    if {$found != 1} {
        reach::fail $who "holds cell $cell $found times, not once"
    }
    if {![llength $shapes]} {
        reach::fail $who "cell $cell holds no shape"
    }

    set shapes [lmap shape $shapes {
        lassign $shape layer datatype x1 y1 x2 y2
        list $layer $datatype {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * $scale)}}]
    }]
    set labels [lmap label $labels {
        lassign $label text layer datatype x y
        list $text $layer $datatype [expr {round($x * $scale)}] [expr {round($y * $scale)}]
    }]
    return [dict create name $cell box [reach::box_union [lmap s $shapes {lrange $s 2 5}]] \
        shapes $shapes labels $labels]
}

proc reach::gds::integer {who body} {
    if {![binary scan $body S value]} {
        reach::fail $who "layer or type record is garbled"
    }
    return $value
}

# Element to shape or label, in database units
proc reach::gds::keep {who element} {
    upvar shapes shapes labels labels
    foreach key {layer points} {
        if {![dict exists $element $key]} {
            reach::fail $who "an element has no [string tolower $key]"
        }
    }
    set datatype [expr {[dict exists $element datatype] ? [dict get $element datatype] : 0}]
    set points [dict get $element points]
    switch -- [dict get $element type] {
        12 {
            if {![dict exists $element string]} {
                reach::fail $who "a label has no text"
            }
            lappend labels [list [dict get $element string] [dict get $element layer] \
                $datatype {*}[lrange $points 0 1]]
        }
        9 {
            set half [expr {[dict exists $element width] ? [dict get $element width] / 2 : 0}]
            lassign [reach::gds::bounds $points] x1 y1 x2 y2
            lappend shapes [list [dict get $element layer] $datatype \
                [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]
        }
        default {
            if {[llength $points] < 4} {
                reach::fail $who "a shape has fewer than two points"
            }
            lappend shapes [list [dict get $element layer] $datatype {*}[reach::gds::bounds $points]]
        }
    }
}

#------------------------------------------------------------------------------
# Boxes
#------------------------------------------------------------------------------

proc reach::box_union {boxes} {
    if {![llength $boxes]} {
        error "reach::box_union: no box"
    }
    lassign [lindex $boxes 0] X1 Y1 X2 Y2
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set X1 [expr {min($X1, $x1)}]
        set Y1 [expr {min($Y1, $y1)}]
        set X2 [expr {max($X2, $x2)}]
        set Y2 [expr {max($Y2, $y2)}]
    }
    return [list $X1 $Y1 $X2 $Y2]
}

# Space between two boxes, negative when they overlap by more than a touch
proc reach::box_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {max($dx, $dy)}]
}

#------------------------------------------------------------------------------
# Orientation
#------------------------------------------------------------------------------

# Orientations as Magic's getcell names them: 90 turns clockwise, h flips
# left to right and v flips top to bottom.
namespace eval reach {
    variable orientations {
        0   { 1  0  0  1}
        90  { 0  1 -1  0}
        180 {-1  0  0 -1}
        270 { 0 -1  1  0}
        h   {-1  0  0  1}
        v   { 1  0  0 -1}
    }
}

proc reach::turn {orientation x y} {
    variable orientations
    if {![dict exists $orientations $orientation]} {
        reach::fail reach::turn "orientation '$orientation' is not one of: [dict keys $orientations]"
    }
    lassign [dict get $orientations $orientation] a b c d
    return [list [expr {$a * $x + $b * $y}] [expr {$c * $x + $d * $y}]]
}

proc reach::turn_box {orientation box} {
    lassign $box x1 y1 x2 y2
    lassign [reach::turn $orientation $x1 $y1] ax ay
    lassign [reach::turn $orientation $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Cell turned by an orientation and moved so that its box starts at x y.
# Returns the cell with box, shapes and labels in the parent and the
# origin at which the instance goes.
proc reach::arrange {cell orientation x y} {
    lassign [reach::turn_box $orientation [dict get $cell box]] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set shapes [lmap shape [dict get $cell shapes] {
        lassign $shape layer datatype
        lassign [reach::turn_box $orientation [lrange $shape 2 5]] a b c d
        list $layer $datatype [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
    }]
    set labels [lmap label [dict get $cell labels] {
        lassign $label text layer datatype lx ly
        lassign [reach::turn $orientation $lx $ly] tx ty
        list $text $layer $datatype [expr {$tx + $dx}] [expr {$ty + $dy}]
    }]
    lassign [reach::turn_box $orientation [dict get $cell box]] a b c d
    return [dict merge $cell [dict create orientation $orientation origin [list $dx $dy] \
        box [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]] \
        shapes $shapes labels $labels]]
}

#------------------------------------------------------------------------------
# Clashes between placed cells
#------------------------------------------------------------------------------

# Shapes of two placed cells on one layer that overlap or lie closer than
# the space given for that layer.  Layers are {layer datatype space} in
# GDS numbers and nm.  Returns one line a clash with the worst gap.
proc reach::clashes {placed layers} {
    set result {}
    set names [dict keys $placed]
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set a [dict get $placed [lindex $names $i]]
            set b [dict get $placed [lindex $names $j]]
            if {[reach::box_gap [dict get $a box] [dict get $b box]] >= 1000} continue
            foreach {layer datatype space} $layers {
                set worst ""
                foreach sa [dict get $a shapes] {
                    if {[lindex $sa 0] != $layer || [lindex $sa 1] != $datatype} continue
                    foreach sb [dict get $b shapes] {
                        if {[lindex $sb 0] != $layer || [lindex $sb 1] != $datatype} continue
                        set gap [reach::box_gap [lrange $sa 2 5] [lrange $sb 2 5]]
                        if {$gap < $space && ($worst eq "" || $gap < $worst)} {
                            set worst $gap
                        }
                    }
                }
                if {$worst ne ""} {
                    lappend result [list [lindex $names $i] [lindex $names $j] $layer $datatype $worst]
                }
            }
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Array units on a net
#------------------------------------------------------------------------------

# Shapes of one layer joined, by overlap or abutment, to the shapes that
# carry a label of the net.  Layer and label layer are GDS numbers.
proc reach::net_shapes {cell net layer label} {
    set metal {}
    foreach shape [dict get $cell shapes] {
        if {[lindex $shape 0] == $layer && [lindex $shape 1] == 0} {
            lappend metal [lrange $shape 2 5]
        }
    }
    set open {}
    foreach entry [dict get $cell labels] {
        lassign $entry text number datatype x y
        if {$text ne $net || $number != $label} continue
        foreach box $metal {
            if {[reach::inside $box $x $y] && $box ni $open} {
                lappend open $box
            }
        }
    }
    if {![llength $open]} {
        reach::fail reach::net_shapes "[dict get $cell name] has no label $net on layer $label over its shapes"
    }

    set joined $open
    set rest {}
    foreach box $metal {
        if {$box ni $open} { lappend rest $box }
    }
    while {[llength $open]} {
        set next {}
        set left {}
        foreach box $rest {
            set hit 0
            foreach seed $open {
                if {[reach::box_gap $box $seed] <= 0} { set hit 1; break }
            }
            if {$hit} { lappend next $box } else { lappend left $box }
        }
        lappend joined {*}$next
        set open $next
        set rest $left
    }
    return $joined
}

# MIM units of an array split by the net of their bottom plate: those
# whose centre lies on one of the given plate shapes, and the rest.
proc reach::units_on {cell plates {mim 36}} {
    set on {}
    set off {}
    foreach shape [dict get $cell shapes] {
        if {[lindex $shape 0] != $mim || [lindex $shape 1] != 0} continue
        lassign [lrange $shape 2 5] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set hit 0
        foreach box $plates {
            if {[reach::inside $box $cx $cy]} { set hit 1; break }
        }
        if {$hit} {
            lappend on [lrange $shape 2 5]
        } else {
            lappend off [lrange $shape 2 5]
        }
    }
    return [list $on $off]
}

proc reach::inside {box x y} {
    lassign $box x1 y1 x2 y2
    return [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
}

#------------------------------------------------------------------------------
# Shield plane
#------------------------------------------------------------------------------

# A plane under some units only: each unit grown by its plate margin, and
# a bridge between two plates of a row or column up to reach apart,
# unless the bridge would come within clearance of a keep-out box.
# Boxes in nm.
proc reach::plane {units keep margin reach clearance} {
    set plates [lmap unit $units {reach::grow_nm $unit $margin}]
    set guard [lmap box $keep {reach::grow_nm $box $clearance}]
    set result $plates
    set count [llength $plates]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $plates $i] ax1 ay1 ax2 ay2
        for {set j 0} {$j < $count} {incr j} {
            if {$i == $j} continue
            lassign [lindex $plates $j] bx1 by1 bx2 by2
            set bridge {}
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {$bx1 > $ax2 && $bx1 - $ax2 <= $reach && $y2 > $y1} {
                set bridge [list $ax2 $y1 $bx1 $y2]
            } elseif {$by1 > $ay2 && $by1 - $ay2 <= $reach && $x2 > $x1} {
                set bridge [list $x1 $ay2 $x2 $by1]
            }
            if {$bridge eq ""} continue
            set clear 1
            foreach box $guard {
                if {[reach::box_gap $box $bridge] < 0} { set clear 0; break }
            }
            if {$clear} { lappend result $bridge }
        }
    }
    return $result
}

proc reach::grow_nm {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

#------------------------------------------------------------------------------
# Free spot
#------------------------------------------------------------------------------

# Smallest move (dx, dy) in steps of step that leaves every box at least
# gap from every obstacle and inside the region.  Boxes move together,
# each by its sign times dx, so a mirrored pair stays mirrored.  A point
# given with a box must stay at least keep inside it.  A halo {left
# bottom right top} given with a box, such as the ring drawn round it,
# grows it for the obstacles and the region but not for its point.
# Returns {} when no move up to limit will do.  Everything in nm.
proc reach::free_spot {boxes signs obstacles region gap step limit {points {}} {keep 0} {halos {}}} {
    if {[llength $signs] != [llength $boxes]} {
        reach::fail reach::free_spot "[llength $boxes] boxes but [llength $signs] signs"
    }
    if {![llength $points]} {
        set points [lrepeat [llength $boxes] {}]
    }
    if {[llength $points] != [llength $boxes]} {
        reach::fail reach::free_spot "[llength $boxes] boxes but [llength $points] points"
    }
    if {![llength $halos]} {
        set halos [lrepeat [llength $boxes] {0 0 0 0}]
    }
    if {[llength $halos] != [llength $boxes]} {
        reach::fail reach::free_spot "[llength $boxes] boxes but [llength $halos] halos"
    }
    foreach halo $halos {
        if {[llength $halo] != 4} {
            reach::fail reach::free_spot "halo '$halo' is not four margins"
        }
        foreach margin $halo {
            if {![string is integer -strict $margin] || $margin < 0} {
                reach::fail reach::free_spot "halo '$halo' holds a margin that is not a whole nm of 0 or more"
            }
        }
    }
    if {$step <= 0 || $limit < 0} {
        reach::fail reach::free_spot "step $step and limit $limit must be positive"
    }
    set count [expr {$limit / $step}]
    set moves {}
    for {set i -$count} {$i <= $count} {incr i} {
        for {set j -$count} {$j <= $count} {incr j} {
            lappend moves [list [expr {$i * $i + $j * $j}] [expr {$i * $step}] [expr {$j * $step}]]
        }
    }
    lassign $region rx1 ry1 rx2 ry2
    foreach move [lsort -integer -index 0 $moves] {
        lassign $move - dx dy
        set fits 1
        foreach box $boxes sign $signs point $points halo $halos {
            lassign $box x1 y1 x2 y2
            set x1 [expr {$x1 + $sign * $dx}]
            set y1 [expr {$y1 + $dy}]
            set x2 [expr {$x2 + $sign * $dx}]
            set y2 [expr {$y2 + $dy}]
            if {$point ne ""} {
                lassign $point px py
                if {$px < $x1 + $keep || $px > $x2 - $keep || $py < $y1 + $keep || $py > $y2 - $keep} {
                    set fits 0; break
                }
            }
            lassign $halo left bottom right top
            set moved [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] \
                [expr {$x2 + $right}] [expr {$y2 + $top}]]
            lassign $moved x1 y1 x2 y2
            if {$x1 < $rx1 || $y1 < $ry1 || $x2 > $rx2 || $y2 > $ry2} { set fits 0; break }
            foreach obstacle $obstacles {
                if {[reach::box_gap $moved $obstacle] < $gap} { set fits 0; break }
            }
            if {!$fits} break
        }
        if {$fits} {
            return [list $dx $dy]
        }
    }
    return {}
}

#------------------------------------------------------------------------------
# Well ring round logic cells
#------------------------------------------------------------------------------

# Spaces in nm that an n+ ring on VDD keeps round logic cells whose NWell
# covers their upper part, each with the rule that sets it
namespace eval reach {
    variable frame_rules {
        tap_enclosure  240  "NWell enclosure of the ring tap (NW.e)"
        to_ndiff       310  "NWell space to N+ Activ outside it (NW.d)"
        to_ptap        240  "NWell space to a substrate tap (NW.f)"
        to_metal       220  "ring Metal1 space to a wide rail (M1.e)"
        to_activ       210  "ring Activ space to the cells' Activ (Act.b)"
        well_over      310  "NWell that reach::guard_ring draws beyond an ntap ring"
    }
}

proc reach::frame_rule {name} {
    variable frame_rules
    return [reach::table_value $frame_rules $name "frame rule"]
}

# Ring of the given tap width round the shapes of some logic cells.  The
# NWell is kept only under the ring and above the lowest NWell edge of the
# cells, so the hole is a box that the ring's NWell must leave free.  The
# top side lies on the cells' VDD rails, which span their top edge.
# Returns the inner box of the ring, that hole and the outline of the
# ring's NWell, in nm.
proc reach::ring_frame {shapes width} {
    set who reach::ring_frame
    if {![string is integer -strict $width] || $width <= 0} {
        reach::fail $who "tap width '$width' is not a whole number of nm above 0"
    }
    set wells {}
    set activ {}
    set implant {}
    set metal {}
    set all {}
    foreach shape $shapes {
        if {[llength $shape] != 6} {
            reach::fail $who "shape '$shape' is not {layer datatype x1 y1 x2 y2}"
        }
        foreach value $shape {
            if {![string is integer -strict $value]} {
                reach::fail $who "shape '$shape' holds a value that is not a whole nm"
            }
        }
        set box [lrange $shape 2 5]
        lappend all $box
        switch -- [lrange $shape 0 1] {
            {31 0} { lappend wells $box }
            {1 0}  { lappend activ $box }
            {14 0} { lappend implant $box }
            {8 0}  { lappend metal $box }
        }
    }
    if {![llength $wells]} {
        reach::fail $who "the cells hold no NWell"
    }
    set floor [lindex [lsort -integer -index 1 $wells] 0 1]
    lassign [reach::box_union $all] bx1 by1 bx2 by2

    # clearances round the diffusion below the well
    set needs {}
    foreach box $activ {
        lassign $box x1 y1 x2 y2
        if {$y2 > $floor} continue
        set clearance [reach::frame_rule to_ndiff]
        foreach cover $implant {
            lassign $cover cx1 cy1 cx2 cy2
            if {$x1 >= $cx1 && $y1 >= $cy1 && $x2 <= $cx2 && $y2 <= $cy2} {
                set clearance [reach::frame_rule to_ptap]
                break
            }
        }
        lappend needs [reach::grow_nm [reach::grow_nm $box $clearance] [reach::frame_rule tap_enclosure]]
    }
    if {![llength $needs]} {
        reach::fail $who "the cells hold no Activ below their NWell"
    }
    foreach box $metal {
        lappend needs [reach::grow_nm $box [reach::frame_rule to_metal]]
    }
    foreach box $activ {
        lappend needs [reach::grow_nm $box [reach::frame_rule to_activ]]
    }
    lassign [reach::box_union $needs] x1 y1 x2 -
    set y2 $by2
    foreach box $activ {
        set y2 [expr {max($y2, [lindex $box 3] + [reach::frame_rule to_activ])}]
    }

    set inner [list $x1 $y1 $x2 $y2]
    set enclosure [reach::frame_rule tap_enclosure]
    set hole [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] [expr {$x2 - $enclosure}] $floor]
    set outline [reach::grow_nm $inner [expr {$width + [reach::frame_rule well_over]}]]
    return [dict create inner $inner hole $hole outline $outline]
}

# Boxes of the nBuLay that the PDK's DRC derives from NWell: a box at
# least 2.99 um on both sides, shrunk by 1 um.  Each NWell box of the
# shapes is taken alone, as the primitives draw one box a well.
proc reach::buried_layer {shapes} {
    set result {}
    foreach shape $shapes {
        if {[llength $shape] != 6} {
            reach::fail reach::buried_layer "shape '$shape' is not {layer datatype x1 y1 x2 y2}"
        }
        lassign $shape layer datatype x1 y1 x2 y2
        if {$layer != 31 || $datatype != 0} continue
        if {$x2 - $x1 >= 2990 && $y2 - $y1 >= 2990} {
            lappend result [reach::grow_nm [list $x1 $y1 $x2 $y2] -1000]
        }
    }
    return $result
}

# Offset from the axis of two pins on an edge at height edge, the far pin
# at axis plus offset and the near pin at axis minus it, that gives equal
# Manhattan routes to the far and near terminals {x y}.  The offset is
# searched in 5 nm steps from least to most.  Returns {} when no offset
# in that span brings the routes within 5 nm of each other.
proc reach::balanced_offset {far near edge axis least most} {
    set who reach::balanced_offset
    foreach {name point} [list far $far near $near] {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            reach::fail $who "$name terminal '$point' is not a point x y"
        }
    }
    foreach {name value} [list edge $edge axis $axis least $least most $most] {
        if {![string is double -strict $value]} {
            reach::fail $who "$name '$value' is not a number"
        }
    }
    if {$least < 0 || $most < $least} {
        reach::fail $who "offsets from $least to $most nm are no span"
    }
    lassign $far fx fy
    lassign $near nx ny
    set best {}
    for {set offset [expr {5 * int(ceil($least / 5.0))}]} {$offset <= $most} {incr offset 5} {
        set long [expr {abs($fx - ($axis + $offset)) + abs($fy - $edge)}]
        set short [expr {abs($nx - ($axis - $offset)) + abs($ny - $edge)}]
        set miss [expr {abs($long - $short)}]
        if {$miss <= 5 && ($best eq "" || $miss < [lindex $best 0])} {
            set best [list $miss $offset]
        }
    }
    return [lindex $best 1]
}

#------------------------------------------------------------------------------
# Port nets
#------------------------------------------------------------------------------

# Nets of a placed cell's ports in the comparator schematic.  A cell that
# the comparator instantiates as a subcircuit takes the nodes of that
# instance in port order.  A cell drawn from comparator devices is matched
# device by device, {cell-device comparator-device ...}, node by node, and
# a port that no device meets (a ring or a rail) must be a comparator
# port of the same name.
proc reach::port_nets {cell_path cell comparator_path instance {devices {}}} {
    set who "reach::port_nets $instance"
    set top [reach::schematic $comparator_path comparator]
    set names [lmap device $top {string toupper [dict get $device name]}]
    set result [dict create]
    if {![llength $devices]} {
        set index [lsearch -exact $names [string toupper $instance]]
        if {$index < 0} {
            reach::fail $who "the comparator has no instance $instance"
        }
        set nodes [dict get [lindex $top $index] nodes]
        set model [dict get [lindex $top $index] model]
        if {![string equal -nocase $model $cell]} {
            reach::fail $who "$instance is a $model, not a $cell"
        }
        set ports [reach::subckt_ports $cell_path $cell]
        if {[llength $ports] != [llength $nodes]} {
            reach::fail $who "$cell has [llength $ports] ports, the instance [llength $nodes] nodes"
        }
        foreach port $ports node $nodes {
            dict set result $port $node
        }
        return $result
    }

    if {[llength $devices] % 2} {
        reach::fail $who "devices must come as cell and comparator name pairs"
    }
    set own [reach::schematic $cell_path $cell]
    set own_names [lmap device $own {string toupper [dict get $device name]}]
    set ports [reach::subckt_ports $cell_path $cell]
    foreach {mine theirs} $devices {
        set i [lsearch -exact $own_names [string toupper $mine]]
        set j [lsearch -exact $names [string toupper $theirs]]
        if {$i < 0} { reach::fail $who "$cell has no device $mine" }
        if {$j < 0} { reach::fail $who "the comparator has no device $theirs" }
        set a [lindex $own $i]
        set b [lindex $top $j]
        if {[dict get $a model] ne [dict get $b model]} {
            reach::fail $who "$mine is a [dict get $a model], $theirs a [dict get $b model]"
        }
        foreach node [dict get $a nodes] net [dict get $b nodes] {
            if {$node ni $ports} continue
            if {[dict exists $result $node] && [dict get $result $node] ne $net} {
                reach::fail $who "port $node of $cell meets both [dict get $result $node] and $net"
            }
            dict set result $node $net
        }
    }
    set outside [reach::subckt_ports $comparator_path comparator]
    foreach port $ports {
        if {[dict exists $result $port]} continue
        if {$port ni $outside} {
            reach::fail $who "port $port of $cell meets none of the matched devices"
        }
        dict set result $port $port
    }
    return $result
}

#------------------------------------------------------------------------------
# Via sites
#------------------------------------------------------------------------------

# Centres for vias of the given half width that lie wholly on one of the
# upper shapes and one of the lower ones, at least clearance from every
# box to avoid, and at least spacing from each other.  Candidates are
# taken on a 250 nm grid, row by row.  Everything in nm.
proc reach::via_sites {upper lower avoid half clearance spacing} {
    set step 250
    set result {}
    foreach box $upper {
        lassign $box x1 y1 x2 y2
        for {set y [expr {$y1 + $half}]} {$y <= $y2 - $half} {incr y $step} {
            for {set x [expr {$x1 + $half}]} {$x <= $x2 - $half} {incr x $step} {
                set via [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                set below 0
                foreach plate $lower {
                    lassign $plate px1 py1 px2 py2
                    if {[lindex $via 0] >= $px1 && [lindex $via 1] >= $py1
                            && [lindex $via 2] <= $px2 && [lindex $via 3] <= $py2} {
                        set below 1
                        break
                    }
                }
                if {!$below} continue
                set clear 1
                foreach site $result {
                    lassign $site sx sy
                    if {hypot($x - $sx, $y - $sy) < $spacing} { set clear 0; break }
                }
                if {!$clear} continue
                foreach other $avoid {
                    if {[reach::box_gap $via $other] < $clearance} { set clear 0; break }
                }
                if {$clear} {
                    lappend result [list $x $y]
                }
            }
        }
    }
    return $result
}
