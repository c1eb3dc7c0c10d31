#------------------------------------------------------------------------------
# mim.tcl: unit MIM capacitor array generator and cell builder
#------------------------------------------------------------------------------

namespace eval reach {
    variable mim_units [dict create]
}

# Layout rules of the array, in nm
namespace eval reach::mim {
    variable plate_margin  600     ;# MIM.c
    variable top_metal     1640    ;# TM1.a and TM1.b
    variable wire          200     ;# Metal5 tracks, stubs and zone wires
    variable wire_space    210     ;# Mn.b
    variable plate_space   240     ;# Mn.e, next to a plate
    variable via_pad       620     ;# TopVia1 cut and its Metal5 border
}

# One cap_cmim unit from the kit generator, cached by size.  The kit insets
# the Vmim contact 0.2 um inside the MIM, which leaves no cut at all in a
# unit under 1.54 um, so the inset is set to zero.  The cut border of the
# GDS output still keeps every cut 0.36 um inside the MIM edge (MIM.d).
proc reach::mim_unit {unit} {
    variable mim_units
    if {[dict exists $mim_units $unit]} {
        return [dict get $mim_units $unit]
    }
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list \
        w $unit l $unit wmin 1.14 lmin 1.14 cap_surround 0 guard 0 doports 0]]
    set info [reach::kit_cell cap_cmim reach_mim_[dict size $mim_units] $parameters]
    dict set mim_units $unit $info
    return $info
}

proc reach::mim_place {info x y} {
    lassign [dict get $info cell] x1 y1 x2 y2
    set llx [expr {$x - ($x2 - $x1) / 2}]
    set lly [expr {$y - ($y2 - $y1) / 2}]
    box values [reach::um $llx] [reach::um $lly] [reach::um $llx] [reach::um $lly]
    getcell [dict get $info def]
    select clear
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc reach::mim_check {p} {
    set who reach::mim_array
    dict with p {}
    reach::number $who unit $unit 1.14 30.0 "the MIM.a minimum"
    if {$unit * $unit < 1.30 - 1e-9} {
        reach::fail $who "unit $unit um gives [format %.4f [expr {$unit * $unit}]] um2, under the MIM.f minimum of 1.30 um2"
    }
    if {[reach::nm $unit] % 10} {
        reach::fail $who "unit $unit um is off the 10 nm grid, which keeps the plate edges of a centred unit on the 5 nm grid"
    }
    reach::integer $who rows    $rows    1 16
    reach::integer $who columns $columns 1 16
    if {![regexp {^\w+$} $dummy]} {
        reach::fail $who "dummy net '$dummy' is not a net name"
    }
    if {[catch {dict size $groups}]} {
        reach::fail $who "groups must be a table of name and {top bottom}"
    }
    dict for {name nets} $groups {
        if {![regexp {^\w+$} $name] || $name eq "-"} {
            reach::fail $who "group name '$name' is not a word"
        }
        if {[llength $nets] != 2 || ![regexp {^\w+$} [lindex $nets 0]]
                || ![regexp {^\w+$} [lindex $nets 1]]} {
            reach::fail $who "group $name must give a top and a bottom net, not {$nets}"
        }
        lassign $nets top bottom
        if {$top eq $bottom} {
            reach::fail $who "group $name has both plates on $top"
        }
        if {$top eq $dummy} {
            reach::fail $who "group $name has its top plate on the dummy net $dummy"
        }
    }
    if {[catch {dict size $spines}]} {
        reach::fail $who "spines must be a table of top net and side"
    }
    dict for {net side} $spines {
        reach::choice $who "spine side of $net" $side {top bottom}
    }
    if {[catch {dict size $zones}]} {
        reach::fail $who "zones must be a table of bottom net and zone"
    }
    dict for {net zone} $zones {
        reach::choice $who "zone of $net" $zone {top bottom}
    }
    reach::choice $who buses $buses {inside outside}
    reach::number $who clearance $clearance 0.0 10.0
    foreach net $sheets {
        if {![regexp {^\w+$} $net]} {
            reach::fail $who "sheets entry '$net' is not a net name"
        }
    }
    if {[catch {dict size $sizes}]} {
        reach::fail $who "sizes must be a table of group and unit"
    }
    dict for {name size} $sizes {
        if {![dict exists $groups $name]} {
            reach::fail $who "sizes names '$name', which is no group"
        }
        reach::number $who "unit of $name" $size 1.14 $unit "the MIM.a minimum"
        if {$size * $size < 1.30 - 1e-9 || [reach::nm $size] % 10} {
            reach::fail $who "unit of $name $size um is under the MIM.f area or off the 10 nm grid"
        }
        if {[lindex [dict get $groups $name] 1] ni $sheets} {
            reach::fail $who "group $name takes its own unit only with its bottom net in sheets"
        }
    }
    foreach name $bars {
        if {![regexp {^=?\w+$} $name]} {
            reach::fail $who "bars entry '$name' is not a group name or =net"
        }
    }
    if {[llength $origin] != 2} {
        reach::fail $who "origin must be an x y pair in um"
    }
    foreach value $origin {
        reach::number $who origin $value -10000.0 10000.0
    }

    if {[llength $map] != $rows} {
        reach::fail $who "map has [llength $map] rows, not $rows"
    }
    set index 0
    foreach row $map {
        incr index
        if {[llength $row] != $columns} {
            reach::fail $who "map row $index has [llength $row] sites, not $columns"
        }
        foreach token $row {
            if {$token eq "." || [regexp {^[=:]\w+$} $token]} continue
            if {![regexp {^(-|\w+)([<>]?)$} $token -> name side]} {
                reach::fail $who "map row $index: site '$token' is not a group name with an optional < or >, =net, :net or ."
            }
            if {$name ne "-" && ![dict exists $groups $name]} {
                reach::fail $who "map row $index: unknown group '$name' (known: [dict keys $groups])"
            }
            if {$name eq "-" && $side ne ""} {
                reach::fail $who "map row $index: a dummy site takes no side"
            }
        }
    }
}

# Sites keyed by "row column", row 0 at the bottom.  Units on the dummy net
# hang on their neighbours and take no stub; every other unit takes one
# stub, to the side named in the map or else the outer side of its half.
proc reach::mim_sites {map groups dummy columns sheets unit sizes} {
    set sites [dict create]
    set rows [llength $map]
    foreach line $map index [lsearch -all $map *] {
        set r [expr {$rows - 1 - $index}]
        set c 0
        foreach token $line {
            if {[regexp {^=(\w+)$} $token -> net]} {
                dict set sites "$r $c" [dict create top $net bottom $net side "" via 1 group $token]
                incr c
                continue
            }
            if {$token eq "."} {
                dict set sites "$r $c" [dict create top "" bottom "" side "" via 0 group .]
                incr c
                continue
            }
            if {[regexp {^:(\w+)$} $token -> net]} {
                dict set sites "$r $c" [dict create top "" bottom $net side "" via 0 group $token]
                incr c
                continue
            }
            regexp {^(-|\w+)([<>]?)$} $token -> name mark
            if {$name eq "-"} {
                set top $dummy
                set bottom $dummy
            } else {
                lassign [dict get $groups $name] top bottom
            }
            if {$bottom eq $dummy || $bottom in $sheets} {
                set side ""
            } elseif {$mark ne ""} {
                set side [dict get {< L > R} $mark]
            } else {
                set side [expr {2 * $c < $columns ? "L" : "R"}]
            }
            set size [expr {[dict exists $sizes $name] ? [dict get $sizes $name] : $unit}]
            dict set sites "$r $c" [dict create top $top bottom $bottom side $side via 0 group $name size $size]
            incr c
        }
    }
    return $sites
}

#------------------------------------------------------------------------------
# Union of connected pieces
#------------------------------------------------------------------------------

proc reach::mim_find {parents key} {
    upvar $parents up
    while {[dict get $up $key] ne $key} {
        set key [dict get $up $key]
    }
    return $key
}

proc reach::mim_join {parents a b} {
    upvar $parents up
    set ra [reach::mim_find up $a]
    set rb [reach::mim_find up $b]
    if {$ra ne $rb} { dict set up $ra $rb }
}

# y extent of a wire level in the zone above or below the array, given
# the distance of the first level from the edge row
proc reach::mim_band {zone level edge start} {
    namespace upvar ::reach::mim wire wire wire_space space
    set offset [expr {$start + ($level - 1) * ($wire + $space)}]
    if {$zone eq "top"} {
        return [list [expr {$edge + $offset}] [expr {$edge + $offset + $wire}]]
    }
    return [list [expr {-$offset - $wire}] [expr {-$offset}]]
}

# no track of that side of the column passes between y1 and y2
proc reach::mim_free {busy column side y1 y2} {
    if {![dict exists $busy [list $column $side]]} { return 1 }
    foreach extent [dict get $busy [list $column $side]] {
        lassign $extent a b
        if {$a < $y2 && $b > $y1} { return 0 }
    }
    return 1
}

#------------------------------------------------------------------------------
# Array sites and pitch
#------------------------------------------------------------------------------

# Box relative to the origin
proc reach::mim_draw {ox oy layer x1 y1 x2 y2} {
    set shape [list $layer [expr {$ox + min($x1, $x2)}] [expr {$oy + min($y1, $y2)}] \
        [expr {$ox + max($x1, $x2)}] [expr {$oy + max($y1, $y2)}]]
    reach::draw {*}$shape
    return $shape
}

# Site map and bridges
proc reach::mim_site_map {p} {
    set who reach::mim_array
    dict with p {}
    lassign $origin ox oy
    set ox [reach::nm $ox]
    set oy [reach::nm $oy]
    set sites [reach::mim_sites $map $groups $dummy $columns $sheets $unit $sizes]

    # A bottom net whose units stand side by side in one row, such as the
    # inner node of a series pair, is joined plate to plate with no stubs.
    set members [dict create]
    dict for {key site} $sites {
        set net [dict get $site bottom]
        if {$net ne $dummy && $net ne "" && $net ni $sheets && ![dict get $site via]} {
            dict lappend members $net $key
        }
    }
    set bridged [dict create]
    set blocked [dict create]
    dict for {net keys} $members {
        set keys [lsort -integer -index 1 $keys]
        if {[llength $keys] < 2 || [llength [lsort -unique [lmap key $keys {lindex $key 0}]]] > 1} continue
        set first [lindex $keys 0 1]
        if {[lindex $keys end 1] - $first != [llength $keys] - 1} continue
        dict set bridged $net $keys
        foreach key $keys { dict set sites $key side "" }
        foreach key [lrange $keys 0 end-1] {
            lassign $key r c
            dict set blocked [list $r $c R] 1
            dict set blocked [list $r [expr {$c + 1}] L] 1
        }
    }

    foreach net [dict keys $spines] {
        set used 0
        dict for {key site} $sites {
            if {[dict get $site top] eq $net} { set used 1 }
        }
        if {!$used} {
            reach::fail $who "spine for $net, which is no top net of the map"
        }
    }

    return [dict merge $p [dict create \
        ox      $ox \
        oy      $oy \
        draw    [list reach::mim_draw $ox $oy] \
        sites   $sites \
        bridged $bridged \
        blocked $blocked]]
}

# Pitch and row positions
proc reach::mim_pitch {state} {
    dict with state {}
    namespace upvar ::reach::mim plate_margin margin top_metal tm wire wire \
        wire_space space plate_space gap
    set size  [reach::nm $unit]
    set plate [expr {$size + 2 * $margin}]
    set half  [expr {$plate / 2}]
    set metal [expr {max($tm, $size)}]
    set mhalf [expr {$metal / 2}]
    set pitch_x [expr {max($plate + 2 * $gap + 2 * $wire + $space, $metal + $tm)}]

    # with no track beside any column the columns close up to the plate
    # and TopMetal1 spaces
    set tracks 0
    dict for {key site} $sites {
        if {[dict get $site side] ne ""} { set tracks 1 }
    }
    if {!$tracks} {
        set pitch_x [expr {max($plate + $gap, $metal + $tm)}]
    }
    set pitch_y [expr {$plate + $gap}]
    set pitch_gap [expr {max($pitch_y, $metal + $tm)}]

    # rows whose top plates change in any column need the TopMetal1 space;
    # a site with no top plate changes nothing
    set ys {0}
    for {set r 0} {$r < $rows - 1} {incr r} {
        set step $pitch_y
        for {set c 0} {$c < $columns} {incr c} {
            set lower [dict get $sites "$r $c" top]
            set upper [dict get $sites "[expr {$r + 1}] $c" top]
            if {$lower ne $upper && $lower ne "" && $upper ne ""} {
                set step $pitch_gap
            }
        }
        lappend ys [expr {[lindex $ys end] + $step}]
    }
    set xs {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend xs [expr {$c * $pitch_x}]
    }

    return [dict merge $state [dict create \
        plate   $plate \
        half    $half \
        metal   $metal \
        mhalf   $mhalf \
        pitch_x $pitch_x \
        xs      $xs \
        ys      $ys]]
}

#------------------------------------------------------------------------------
# Bottom plate tracks
#------------------------------------------------------------------------------

# Track runs and zones
proc reach::mim_runs {state} {
    set who reach::mim_array
    dict with state {}

    # Each track beside a column carries at most a lower run, which leaves
    # through the bottom zone, and an upper run, which leaves through the top.
    set runs {}
    set forced [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        foreach side {L R} {
            set list {}
            for {set r 0} {$r < $rows} {incr r} {
                if {[dict get $sites "$r $c" side] eq $side} {
                    set net [dict get $sites "$r $c" bottom]
                    if {[llength $list] && [lindex $list end 0] eq $net} {
                        lset list end 2 $r
                    } else {
                        lappend list [list $net $r $r]
                    }
                }
            }
            if {[llength $list] > 2} {
                reach::fail $who "column [expr {$c + 1}] carries [llength $list] bottom nets on its [dict get {L left R right} $side] track ([join [lmap run $list {lindex $run 0}] {, }]), two at most"
            }
            foreach run $list index [lsearch -all $list *] {
                lassign $run net low high
                set zone free
                if {[llength $list] == 2} {
                    set zone [expr {$index ? "top" : "bottom"}]
                    if {[dict exists $forced $net] && [dict get $forced $net] ne $zone} {
                        reach::fail $who "bottom net $net leaves through both zones"
                    }
                    dict set forced $net $zone
                }
                lappend runs [dict create net $net column $c side $side low $low high $high zone $zone]
            }
        }
    }

    # a net free to choose leaves through the zone asked for, or else on
    # the side of its units
    set wanted $zones
    set zones $forced
    dict for {net zone} $wanted {
        if {[dict exists $forced $net] && [dict get $forced $net] ne $zone} {
            reach::fail $who "bottom net $net must leave through the [dict get $forced $net] zone, not the $zone"
        }
        dict set zones $net $zone
    }
    foreach run $runs {
        set net [dict get $run net]
        if {[dict exists $zones $net]} continue
        set total 0
        set count 0
        dict for {key site} $sites {
            if {[dict get $site bottom] eq $net} {
                incr total [lindex $key 0]
                incr count
            }
        }
        dict set zones $net [expr {2 * $total >= $count * ($rows - 1) ? "top" : "bottom"}]
    }

    return [dict merge $state [dict create runs $runs zones $zones]]
}

# Zone wire levels
proc reach::mim_levels {state} {
    set who reach::mim_array
    dict with state {}
    namespace upvar ::reach::mim wire wire plate_space gap

    set reach_x [expr {$half + $gap + $wire / 2}]
    set terminals [dict create top {} bottom {}]
    foreach run $runs index [lsearch -all $runs *] {
        dict with run {}
        set zone [dict get $zones $net]
        set x [expr {[lindex $xs $column] + ($side eq "L" ? -$reach_x : $reach_x)}]
        dict lappend terminals $zone [list $x $net $index]
    }

    # Zone wires must nest.  A net's level is one above every net inside
    # its span; a net with one track ends on level one.
    set levels [dict create]
    set spans [dict create]
    foreach zone {top bottom} {
        set list [lsort -real -index 0 [dict get $terminals $zone]]
        dict set terminals $zone $list
        set span [dict create]
        foreach terminal $list {
            lassign $terminal x net
            if {![dict exists $span $net]} {
                dict set span $net [list $x $x]
            } else {
                dict set span $net [list [lindex [dict get $span $net] 0] $x]
            }
        }
        dict for {net range} $span {
            lassign $range a b
            foreach terminal $list {
                lassign $terminal x other
                if {$other eq $net || $x <= $a || $x >= $b} continue
                lassign [dict get $span $other] oa ob
                if {$oa < $a || $ob > $b} {
                    reach::fail $who "bottom nets $net and $other cross in the $zone zone"
                }
            }
        }
        set order [lsort -command [list apply {{span a b} {
            lassign [dict get $span $a] a1 a2
            lassign [dict get $span $b] b1 b2
            expr {($a2 - $a1) - ($b2 - $b1)}
        }} $span] [dict keys $span]]
        foreach net $order {
            lassign [dict get $span $net] a b
            set level 1
            foreach other $order {
                if {$other eq $net || ![dict exists $levels $zone $other]} continue
                lassign [dict get $span $other] oa ob
                if {$oa >= $a && $ob <= $b} {
                    set level [expr {max($level, [dict get $levels $zone $other] + 1)}]
                }
            }
            dict set levels $zone $net $level
        }
        dict set spans $zone $span
    }

    return [dict merge $state [dict create reach_x $reach_x levels $levels spans $spans]]
}

#------------------------------------------------------------------------------
# Zones and ring
#------------------------------------------------------------------------------

# Zone depths and ring extents
proc reach::mim_zones {state} {
    dict with state {}
    namespace upvar ::reach::mim top_metal tm wire wire wire_space space plate_space gap

    # From the edge row outward a zone holds the bus levels and the spine,
    # the buses outside the spine or inside it, each kept the clearance
    # from TopMetal1 edges because the fringe reaches several microns.
    set keep [reach::nm $clearance]
    set depth [dict create]
    set spine_y [dict create]
    set starts [dict create]
    foreach zone {top bottom} {
        set most 0
        if {[dict exists $levels $zone]} {
            foreach level [dict values [dict get $levels $zone]] {
                set most [expr {max($most, $level)}]
            }
        }
        set height [expr {$most ? $most * $wire + ($most - 1) * $space : 0}]
        set start [expr {max($half + $gap, $mhalf + $keep)}]
        set need [expr {max($plate + $gap, $metal + $tm)}]
        if {$zone in [dict values $spines]} {
            if {$buses eq "outside"} {
                set near [expr {max($mhalf + $tm, $half + $keep)}]
                dict set spine_y $zone $near
                set start [expr {max($half + $gap, $near + $tm + $keep)}]
                set need [expr {max($need, $near + 2 * $tm + $mhalf)}]
            } else {
                dict set spine_y $zone [expr {max($mhalf + $tm, $start + $height + $keep)}]
                set need [expr {max($need, [dict get $spine_y $zone] + 2 * $tm + $mhalf)}]
            }
        }
        if {$most} {
            set need [expr {max($need, $start + $height + $gap + $half)}]
        }
        dict set starts $zone $start
        dict set depth $zone $need
    }
    set bottom_ring [expr {-[dict get $depth bottom]}]
    set top_ring [expr {[lindex $ys end] + [dict get $depth top]}]
    set left_ring  [expr {-$pitch_x}]
    set right_ring [expr {$columns * $pitch_x}]

    return [dict merge $state [dict create \
        spine_y     $spine_y \
        starts      $starts \
        bottom_ring $bottom_ring \
        top_ring    $top_ring \
        left_ring   $left_ring \
        right_ring  $right_ring]]
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

# Units placement
proc reach::mim_placement {state} {
    dict with state {}
    set info [reach::mim_unit $unit]
    set ring_sites {}
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        lappend ring_sites [list $x $bottom_ring] [list $x $top_ring]
    }
    foreach y $ys {
        lappend ring_sites [list $left_ring $y] [list $right_ring $y]
    }
    foreach point $ring_sites {
        lassign $point x y
        reach::mim_place $info [expr {$ox + $x}] [expr {$oy + $y}]
    }
    dict for {key site} $sites {
        if {[dict get $site via] || [dict get $site top] eq ""} continue
        lassign $key r c
        reach::mim_place [reach::mim_unit [dict get $site size]] \
            [expr {$ox + [lindex $xs $c]}] [expr {$oy + [lindex $ys $r]}]
    }

    return $state
}

# Ring loops
proc reach::mim_rings {state} {
    dict with state {}
    namespace upvar ::reach::mim via_pad pad

    # ring plates and top plates closed into loops
    foreach {layer extent} [list metal5 $half metal6 $mhalf] {
        foreach y [list $bottom_ring $top_ring] {
            set ring_shape($layer,$y) [{*}$draw $layer [expr {$left_ring - $extent}] [expr {$y - $extent}] \
                [expr {$right_ring + $extent}] [expr {$y + $extent}]]
        }
        foreach x [list $left_ring $right_ring] {
            {*}$draw $layer [expr {$x - $extent}] [expr {$bottom_ring - $extent}] \
                [expr {$x + $extent}] [expr {$top_ring + $extent}]
        }
    }

    # TopVia1 ties the two loops at the ends of both ring rows
    foreach x [list [expr {-$pitch_x / 2}] [expr {($columns - 1) * $pitch_x + $pitch_x / 2}]] {
        foreach y [list $bottom_ring $top_ring] {
            {*}$draw via5 [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
        }
    }

    dict set state ring_port $ring_shape(metal5,$bottom_ring)
    return $state
}

#------------------------------------------------------------------------------
# Top plates
#------------------------------------------------------------------------------

# Top plates and spines
proc reach::mim_top_plates {state} {
    set who reach::mim_array
    dict with state {}
    namespace upvar ::reach::mim top_metal tm

    set parents [dict create ring ring]
    dict for {key site} $sites { dict set parents $key $key }
    for {set c 0} {$c < $columns} {incr c} {
        set x [lindex $xs $c]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set net [dict get $sites "$r $c" top]
            if {$net eq ""} continue

            # a column joins across sites that hold no top plate
            set next [expr {$r + 1}]
            while {$next < $rows - 1 && [dict get $sites "$next $c" top] eq ""} { incr next }
            if {$net ne [dict get $sites "$next $c" top]} continue
            {*}$draw metal6 [expr {$x - $mhalf}] [expr {[lindex $ys $r] + $mhalf}] \
                [expr {$x + $mhalf}] [expr {[lindex $ys $next] - $mhalf}]
            reach::mim_join parents "$r $c" "$next $c"
        }
    }

    # spines, each from the columns that end on its side
    set top_shapes [dict create]
    set spans_tm [dict create top {} bottom {}]
    dict for {net zone} $spines {
        set edge [expr {$zone eq "top" ? $rows - 1 : 0}]
        set edge_y [lindex $ys $edge]
        set sign [expr {$zone eq "top" ? 1 : -1}]
        set near [expr {$edge_y + $sign * [dict get $spine_y $zone]}]
        set far  [expr {$near + $sign * $tm}]
        set columns_on {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict get $sites "$edge $c" top] ne $net} continue
            lappend columns_on $c
            set x [lindex $xs $c]
            {*}$draw metal6 [expr {$x - $mhalf}] [expr {$edge_y + $sign * $mhalf}] [expr {$x + $mhalf}] $near
        }
        if {![llength $columns_on]} {
            reach::fail $who "top net $net reaches no site of the [dict get {top {top row} bottom {bottom row}} $zone] for its spine"
        }
        set x1 [expr {[lindex $xs [lindex $columns_on 0]] - $mhalf}]
        set x2 [expr {[lindex $xs [lindex $columns_on end]] + $mhalf}]
        if {[llength [dict get $spans_tm $zone]]} {
            reach::fail $who "two spines in the $zone zone"
        }
        dict set spans_tm $zone [list $x1 $x2]
        dict set top_shapes $net [{*}$draw metal6 $x1 $near $x2 $far]
        foreach c [lrange $columns_on 1 end] {
            reach::mim_join parents "$edge [lindex $columns_on 0]" "$edge $c"
        }
    }

    return [dict merge $state [dict create parents $parents top_shapes $top_shapes spans_tm $spans_tm]]
}

# Via sites and TopMetal1 bars
proc reach::mim_vias {state} {
    dict with state {}
    namespace upvar ::reach::mim via_pad pad

    # A via site holds no unit: a TopMetal1 pad and a Metal5 pad of its net
    # joined by TopVia1, which takes a net from one plate layer to the other.
    dict for {key site} $sites {
        if {![dict get $site via]} continue
        lassign $key r c
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        {*}$draw metal6 [expr {$x - $mhalf}] [expr {$y - $mhalf}] [expr {$x + $mhalf}] [expr {$y + $mhalf}]
        {*}$draw via5 [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }

    # a shield site holds a Metal5 plate of its net and nothing above it
    dict for {key site} $sites {
        if {[string index [dict get $site group] 0] ne ":"} continue
        lassign $key r c
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        {*}$draw metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # units of the groups listed as bars also join their next neighbour of
    # the same top net along a row
    dict for {key site} $sites {
        set net [dict get $site top]
        if {[dict get $site group] ni $bars} continue
        lassign $key r c
        set right "$r [expr {$c + 1}]"
        if {$c == $columns - 1 || [dict get $sites $right top] ne $net
                || [dict get $sites $right group] ni $bars} continue
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        {*}$draw metal6 [expr {$x + $mhalf}] [expr {$y - $mhalf}] \
            [expr {[lindex $xs [expr {$c + 1}]] - $mhalf}] [expr {$y + $mhalf}]
        reach::mim_join parents $key $right
    }

    dict set state parents $parents
    return $state
}

# Dummy top plates to ring
proc reach::mim_top_dummies {state} {
    dict with state {}
    namespace upvar ::reach::mim top_metal tm

    # dummy units inside the array reach the ring loop past the spine
    dict for {key site} $sites {
        if {[dict get $site top] ne $dummy} continue
        lassign $key r c
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        foreach {zone edge target} [list top [expr {$rows - 1}] $top_ring bottom 0 $bottom_ring] {
            if {$r != $edge} continue
            set span [dict get $spans_tm $zone]
            if {[llength $span] && $x + $mhalf > [lindex $span 0] - $tm && $x - $mhalf < [lindex $span 1] + $tm} {
                continue
            }
            {*}$draw metal6 [expr {$x - $mhalf}] $y [expr {$x + $mhalf}] $target
            reach::mim_join parents $key ring
        }
        foreach {edge target} [list 0 $left_ring [expr {$columns - 1}] $right_ring] {
            if {$c != $edge} continue
            # a dummy above on the same edge shares the fill, or the gap
            # between the two fills would be a notch
            set top_y [expr {$y + $mhalf}]
            if {$r < $rows - 1 && [dict get $sites "[expr {$r + 1}] $c" top] eq $dummy} {
                set top_y [expr {[lindex $ys [expr {$r + 1}]] - $mhalf}]
            }
            {*}$draw metal6 $x [expr {$y - $mhalf}] $target $top_y
            reach::mim_join parents $key ring
        }
    }

    dict set state parents $parents
    return $state
}

# Top nets in one piece
proc reach::mim_top_pieces {state} {
    set who reach::mim_array
    dict with state {}

    set pieces [dict create]
    dict for {key site} $sites {
        set net [dict get $site top]
        if {$net eq ""} continue
        dict set pieces $net [reach::mim_find parents $key] 1
        if {$net eq $dummy} {
            if {[reach::mim_find parents $key] ne [reach::mim_find parents ring]} {
                reach::fail $who "dummy unit at row [expr {$rows - [lindex $key 0]}] column [expr {[lindex $key 1] + 1}] cannot reach the ring on TopMetal1"
            }
        }
    }
    set joined [dict create]
    dict for {key site} $sites {
        if {[dict get $site via]} { dict set joined [dict get $site top] 1 }
    }
    dict for {net roots} $pieces {
        if {$net eq $dummy} continue
        if {[dict size $roots] > 1 && ![dict exists $joined $net]} {
            reach::fail $who "top net $net falls into [dict size $roots] pieces on TopMetal1 (give it a spine)"
        }
        if {![dict exists $top_shapes $net]} {
            dict for {key site} $sites {
                if {[dict get $site top] ne $net} continue
                lassign $key r c
                set x [lindex $xs $c]
                set y [lindex $ys $r]
                dict set top_shapes $net [list metal6 [expr {$ox + $x - $mhalf}] [expr {$oy + $y - $mhalf}] \
                    [expr {$ox + $x + $mhalf}] [expr {$oy + $y + $mhalf}]]
                break
            }
        }
    }

    dict set state top_shapes $top_shapes
    return $state
}

#------------------------------------------------------------------------------
# Bottom plates
#------------------------------------------------------------------------------

# Bottom plate wiring
proc reach::mim_tracks {state} {
    set who reach::mim_array
    dict with state {}
    namespace upvar ::reach::mim wire wire

    # A track that serves one unit alone on its side of the column reaches
    # as far into the array as the longest such track of its zone, so that
    # every single unit sees the same length of track.
    set shared [dict create]
    foreach run $runs {
        dict incr shared [list [dict get $run column] [dict get $run side]]
    }
    set tails [dict create top $rows bottom -1]
    foreach run $runs {
        dict with run {}
        if {$low != $high || [dict get $shared [list $column $side]] > 1} continue
        if {[dict get $zones $net] eq "top"} {
            dict set tails top [expr {min([dict get $tails top], $low)}]
        } else {
            dict set tails bottom [expr {max([dict get $tails bottom], $high)}]
        }
    }

    # stubs, tracks and zone wires
    set bottom_shapes [dict create]
    set busy [dict create]
    foreach run $runs {
        dict with run {}
        set zone [dict get $zones $net]
        set alone [expr {$low == $high && [dict get $shared [list $column $side]] == 1}]
        set level [dict get $levels $zone $net]
        lassign [reach::mim_band $zone $level [lindex $ys end] [dict get $starts $zone]] b1 b2
        set x [expr {[lindex $xs $column] + ($side eq "L" ? -$reach_x : $reach_x)}]
        set stub_end [expr {[lindex $xs $column] + ($side eq "L" ? -$half : $half)}]
        for {set r [dict get $run low]} {$r <= [dict get $run high]} {incr r} {
            if {[dict get $sites "$r $column" side] ne $side} continue
            set y [lindex $ys $r]
            {*}$draw metal5 $stub_end [expr {$y - $wire / 2}] [expr {$x + ($side eq "L" ? -1 : 1) * $wire / 2}] [expr {$y + $wire / 2}]
        }
        if {$alone} {
            set reach_row [dict get $tails $zone]
            set step [expr {$zone eq "top" ? -1 : 1}]
            for {set r $low} {$r != $reach_row} {incr r $step} {
                if {[dict exists $blocked [list [expr {$r + $step}] $column $side]]} break
            }
            set low $r
            set high $r
            if {$zone eq "top"} { set low [expr {min($r, [dict get $run low])}] }
            if {$zone eq "bottom"} { set high [expr {max($r, [dict get $run high])}] }
        }
        if {$zone eq "top"} {
            set from $low
            set y1 [expr {[lindex $ys $from] - $wire / 2}]
            set y2 $b2
        } else {
            set to $high
            set y1 $b1
            set y2 [expr {[lindex $ys $to] + $wire / 2}]
        }
        set track [{*}$draw metal5 [expr {$x - $wire / 2}] $y1 [expr {$x + $wire / 2}] $y2]
        dict lappend busy [list $column $side] [list $y1 $y2]
        if {![dict exists $bottom_shapes $net]} {
            dict set bottom_shapes $net $track
        }
    }
    dict for {net keys} $bridged {
        foreach key [lrange $keys 0 end-1] {
            lassign $key r c
            set x [lindex $xs $c]
            set y [lindex $ys $r]
            if {![reach::mim_free $busy $c R [expr {$y - $half}] [expr {$y + $half}]]
                    || ![reach::mim_free $busy [expr {$c + 1}] L [expr {$y - $half}] [expr {$y + $half}]]} {
                reach::fail $who "a track crosses the bridge of bottom net $net in row [expr {$rows - $r}]"
            }
            dict set bottom_shapes $net [{*}$draw metal5 [expr {$x + $half}] [expr {$y - $wire}] \
                [expr {$x + $pitch_x - $half}] [expr {$y + $wire}]]
        }
    }
    foreach zone {top bottom} {
        dict for {net range} [dict get $spans $zone] {
            lassign $range a b
            if {$a == $b} continue
            set level [dict get $levels $zone $net]
            lassign [reach::mim_band $zone $level [lindex $ys end] [dict get $starts $zone]] b1 b2
            dict set bottom_shapes $net [{*}$draw metal5 [expr {$a - $wire / 2}] $b1 [expr {$b + $wire / 2}] $b2]
        }
    }

    return [dict merge $state [dict create bottom_shapes $bottom_shapes busy $busy]]
}

# Dummy bottom plates to ring
proc reach::mim_bottom_dummies {state} {
    set who reach::mim_array
    dict with state {}
    namespace upvar ::reach::mim plate_space gap

    # Units on the dummy net join their neighbours, across a channel only
    # where no track passes, and the array edge joins the ring.
    set parents [dict create ring ring]
    dict for {key site} $sites { dict set parents $key $key }
    dict for {key site} $sites {
        if {[dict get $site bottom] ne $dummy} continue
        lassign $key r c
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        set up "[expr {$r + 1}] $c"
        if {$r < $rows - 1 && [dict get $sites $up bottom] eq $dummy} {
            {*}$draw metal5 [expr {$x - $half}] [expr {$y + $half}] [expr {$x + $half}] [expr {[lindex $ys [expr {$r + 1}]] - $half}]
            reach::mim_join parents $key $up
        }
        set y1 [expr {$y - $half - $gap}]
        set y2 [expr {$y + $half + $gap}]
        set right "$r [expr {$c + 1}]"
        if {$c < $columns - 1 && [dict get $sites $right bottom] eq $dummy
                && [reach::mim_free $busy $c R $y1 $y2] && [reach::mim_free $busy [expr {$c + 1}] L $y1 $y2]} {
            {*}$draw metal5 [expr {$x + $half}] [expr {$y - $half}] [expr {$x + $pitch_x - $half}] [expr {$y + $half}]
            reach::mim_join parents $key $right
        }
        if {$c == 0 && [reach::mim_free $busy 0 L $y1 $y2]} {
            {*}$draw metal5 [expr {$left_ring + $half}] [expr {$y - $half}] [expr {$x - $half}] [expr {$y + $half}]
            reach::mim_join parents $key ring
        }
        if {$c == $columns - 1 && [reach::mim_free $busy $c R $y1 $y2]} {
            {*}$draw metal5 [expr {$x + $half}] [expr {$y - $half}] [expr {$right_ring - $half}] [expr {$y + $half}]
            reach::mim_join parents $key ring
        }
    }
    dict for {key site} $sites {
        if {[dict get $site bottom] ne $dummy} continue
        if {[reach::mim_find parents $key] ne [reach::mim_find parents ring]} {
            reach::fail $who "unit at row [expr {$rows - [lindex $key 0]}] column [expr {[lindex $key 1] + 1}] has its bottom plate on $dummy but no path to the ring"
        }
    }

    return $state
}

# Sheets of Metal5
proc reach::mim_sheets {state} {
    set who reach::mim_array
    dict with state {}
    namespace upvar ::reach::mim wire wire via_pad pad plate_margin margin

    # Plates of a sheet net join their neighbours by short Metal5 bridges
    # as narrow as a track, so a plate gains little edge over its neighbour.
    set extent [dict create]
    dict for {key site} $sites {
        if {[dict get $site via]} {
            dict set extent $key [expr {$pad / 2}]
        } elseif {[dict exists $site size]} {
            dict set extent $key [expr {[reach::nm [dict get $site size]] / 2 + $margin}]
        } else {
            dict set extent $key $half
        }
    }
    set links [dict create "t ring" "t ring"]
    dict for {key site} $sites {
        dict set links "b $key" "b $key"
        dict set links "t $key" "t $key"
    }
    set sheet_shapes [dict create]
    dict for {key site} $sites {
        set net [dict get $site bottom]
        if {$net ni $sheets && ![dict get $site via]} continue
        lassign $key r c
        set x [lindex $xs $c]
        set y [lindex $ys $r]
        set own [dict get $extent $key]
        if {![dict exists $sheet_shapes $net]} {
            dict set sheet_shapes $net [list metal5 [expr {$ox + $x - $own}] [expr {$oy + $y - $own}] \
                [expr {$ox + $x + $own}] [expr {$oy + $y + $own}]]
        }
        # the bridge to the next plate of the net may cross empty sites
        set next [expr {$c + 1}]
        while {$next < $columns - 1 && [dict get $sites "$r $next" group] eq "."} { incr next }
        set right "$r $next"
        if {$next < $columns && [dict get $sites $right bottom] eq $net} {
            set far [expr {[lindex $xs $next] - [dict get $extent $right]}]
            {*}$draw metal5 [expr {$x + $own}] [expr {$y - $wire}] $far [expr {$y + $wire}]
            reach::mim_join links "b $key" "b $right"
        }
        set next [expr {$r + 1}]
        while {$next < $rows - 1 && [dict get $sites "$next $c" group] eq "."} { incr next }
        set up "$next $c"
        if {$next < $rows && [dict get $sites $up bottom] eq $net} {
            set far [expr {[lindex $ys $next] - [dict get $extent $up]}]
            {*}$draw metal5 [expr {$x - $wire}] [expr {$y + $own}] [expr {$x + $wire}] $far
            reach::mim_join links "b $key" "b $up"
        }
    }

    # A net on both metals is one piece through its via sites, with its
    # TopMetal1 pieces taken from the top plate step.
    set vias [dict create]
    dict for {key site} $sites {
        if {[dict get $site via]} {
            dict set vias [dict get $site top] 1
            reach::mim_join links "t $key" "b $key"
        }
    }
    dict for {key site} $sites {
        if {![dict exists $vias [dict get $site top]]} continue
        reach::mim_join links "t $key" "t [reach::mim_find parents $key]"
    }
    set pieces [dict create]
    dict for {key site} $sites {
        set net [dict get $site bottom]
        if {$net in $sheets || [dict exists $vias $net]} {
            dict set pieces $net [reach::mim_find links "b $key"] 1
        }
        set net [dict get $site top]
        if {[dict exists $vias $net]} {
            dict set pieces $net [reach::mim_find links "t $key"] 1
        }
    }
    dict for {net roots} $pieces {
        if {[dict size $roots] > 1} {
            reach::fail $who "net $net falls into [dict size $roots] pieces on Metal5 and TopMetal1"
        }
    }

    dict set state bottom_shapes [dict merge $bottom_shapes $sheet_shapes]
    return $state
}

#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------

# Outline and ports in um
proc reach::mim_result {state} {
    dict with state {}
    set outline [list [expr {$ox + $left_ring - $half}] [expr {$oy + $bottom_ring - $half}] \
        [expr {$ox + $right_ring + $half}] [expr {$oy + $top_ring + $half}]]
    set result [dict create outline [lmap v $outline {reach::um $v}]]
    set ports [dict merge $bottom_shapes $top_shapes]
    dict set ports $dummy $ring_port
    dict for {net shape} $ports {
        lassign $shape layer x1 y1 x2 y2
        dict set result $net [list $layer [reach::um $x1] [reach::um $y1] [reach::um $x2] [reach::um $y2]]
    }
    return $result
}

# Draws into the edit cell.  Top plates run on TopMetal1 down each column,
# joined by a spine in the zone above or below the array.  Bottom plates
# take one Metal5 stub each to a track beside their column, and the tracks
# meet in nested wires in the same zones, inside or outside the spine.  A
# ring of dummy units on the dummy net surrounds all.  Returns the outline
# and one port shape a net, in um.
proc reach::mim_array {args} {
    set p [reach::options reach::mim_array {unit 1.15 rows 1 columns 1 map {} groups {} \
        dummy VSS spines {} buses outside clearance 2.0 zones {} sheets {} bars {} sizes {} origin {0 0}} $args]
    reach::mim_check $p

    # each step takes the state dict and returns it with its own results
    set state [reach::mim_site_map $p]
    set state [reach::mim_pitch $state]
    set state [reach::mim_runs $state]
    set state [reach::mim_levels $state]
    set state [reach::mim_zones $state]
    set state [reach::mim_placement $state]
    set state [reach::mim_rings $state]
    set state [reach::mim_top_plates $state]
    set state [reach::mim_vias $state]
    set state [reach::mim_top_dummies $state]
    set state [reach::mim_top_pieces $state]
    set state [reach::mim_tracks $state]
    set state [reach::mim_bottom_dummies $state]
    set state [reach::mim_sheets $state]
    return [reach::mim_result $state]
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

# Units of a subcircuit as a count a {top bottom} pair, with the units of
# subcircuits from the same file counted through their instances.
proc reach::mim_units {path cell {nodes {}}} {
    set ports [reach::subckt_ports $path $cell]
    set rename [dict create]
    foreach port $ports node $nodes {
        if {$node ne ""} { dict set rename $port $node }
    }
    set counts [dict create]
    set sizes {}
    foreach device [reach::schematic $path $cell] {
        set inner [lmap node [dict get $device nodes] {
            expr {[dict exists $rename $node] ? [dict get $rename $node] : $node}
        }]
        set params [dict get $device params]
        set many [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {$many != int($many) || $many < 1} {
            error "$cell: [dict get $device name] has m=$many"
        }
        if {[dict get $device model] eq "cap_cmim"} {
            if {[llength $inner] != 2} {
                error "$cell: [dict get $device name] is a cap_cmim with [llength $inner] nodes"
            }
            foreach size {w l} {
                if {![dict exists $params $size]} {
                    error "$cell: [dict get $device name] gives no $size"
                }
                lappend sizes [list [dict get $device name] [dict get $params $size] $inner]
            }
            dict incr counts $inner [expr {int($many)}]
            continue
        }
        lassign [reach::mim_units $path [dict get $device model] $inner] inside more
        dict for {pair count} $inside {
            dict incr counts $pair [expr {$count * int($many)}]
        }
        lappend sizes {*}$more
    }
    return [list $counts $sizes]
}

# The map and its group table come from the cell script, the units and
# ports from the schematic, which must hold exactly the units drawn.
proc reach::build_mim {cell args} {
    global reach_root
    set p [reach::options reach::build_mim {unit 1.15 map {} groups {} dummy VSS spines {} \
        buses outside clearance 2.0 zones {} sheets {} bars {} sizes {}} $args]
    set path [file join $reach_root spice $cell.spice]
    lassign [reach::mim_units $path $cell] counts sizes
    set unit_of [dict create]
    dict for {group nets} [dict get $p groups] {
        set size [dict get $p unit]
        if {[dict exists $p sizes $group]} { set size [dict get $p sizes $group] }
        if {[dict exists $unit_of $nets] && [dict get $unit_of $nets] != $size} {
            error "$cell: groups from [lindex $nets 0] to [lindex $nets 1] differ in unit"
        }
        dict set unit_of $nets $size
    }
    foreach entry $sizes {
        lassign $entry name size pair
        set want [expr {[dict exists $unit_of $pair] ? [dict get $unit_of $pair] : [dict get $p unit]}]
        if {abs($size - $want) > 1e-6} {
            error "$cell: $name is $size um, the map's unit $want um"
        }
    }

    set rows [llength [dict get $p map]]
    set columns [llength [lindex [dict get $p map] 0]]
    set dummy [dict get $p dummy]
    set drawn [dict create [list $dummy $dummy] [expr {2 * ($rows + $columns) + 4}]]
    foreach row [dict get $p map] {
        foreach token $row {
            if {[string index $token 0] in {= . :}} continue
            regexp {^(-|\w+)} $token -> name
            if {$name eq "-"} {
                set pair [list $dummy $dummy]
            } elseif {[dict exists $p groups $name]} {
                set pair [dict get $p groups $name]
            } else {
                set pair [list ? $name]
            }
            dict incr drawn $pair
        }
    }
    # LVS drops units with both plates on one net, so a schematic may
    # leave the dummies out; if it lists any, it must list them all.
    if {![dict exists $counts [list $dummy $dummy]]} {
        dict unset drawn [list $dummy $dummy]
    }
    foreach pair [lsort -unique [concat [dict keys $drawn] [dict keys $counts]]] {
        set want [expr {[dict exists $counts $pair] ? [dict get $counts $pair] : 0}]
        set have [expr {[dict exists $drawn $pair] ? [dict get $drawn $pair] : 0}]
        if {$want != $have} {
            error "$cell: the schematic has $want units from [lindex $pair 0] to [lindex $pair 1], the map $have"
        }
    }

    set draft ${cell}_draft
    load $draft -silent
    set array [reach::mim_array unit [dict get $p unit] rows $rows columns $columns \
        map [dict get $p map] groups [dict get $p groups] dummy $dummy spines [dict get $p spines] \
        buses [dict get $p buses] clearance [dict get $p clearance] zones [dict get $p zones] \
        sheets [dict get $p sheets] bars [dict get $p bars] sizes [dict get $p sizes]]
    set labels {}
    foreach port [reach::subckt_ports $path $cell] {
        if {![dict exists $array $port]} {
            error "$cell: port $port is no net of the array"
        }
        lappend labels $port [dict get $array $port]
    }
    reach::finish $cell $draft $labels
}
