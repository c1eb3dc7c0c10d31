#------------------------------------------------------------------------------
# logic.tcl: comparator logic cells drawn as abutting rows
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Row rules
#------------------------------------------------------------------------------

# Heights and spacings of the logic row in nm, each with the rule that sets
# it.  The NWell edge is one straight line at the same height in every cell,
# so cells abut with no well notch.
namespace eval reach {
    variable logic_rules {
        row_height        4460  "NMOS of 1.2 um and PMOS of 0.9 um between the taps, with the well spacings below"
        rail_height        600  "Metal1 rail over a tap, from the cell edge"
        tap_low            240  "tap diffusion 0.24 um in from the cell edge: NWell enclosure of an n+ tap (NW.e), and the same below"
        tap_height         300  "Cont with its Activ enclosure (Cnt.a, Cnt.c)"
        tap_pitch          360  "Cont width and 0.2 um space (Cnt.b)"
        tap_inset          240  "n+ tap ends inside the cell side for the NWell over it (NW.e)"
        substrate_inset    185  "p+ tap ends inside the cell side: its pSD half the pSD space (pSD.b) in"
        implant_over        30  "pSD over P+ Activ in PWell (pSD.c1)"
        implant_area    250000  "pSD area in nm2 (pSD.k)"
        well_space         310  "NWell to N+ Activ (NW.d) and NWell over P+ Activ (NW.c)"
        gate_to_tap        330  "FET gate to a tap of the other implant with its implant enclosure (pSD.i, pSD.j, pSD.c1)"
        well_bottom       2380  "NWell edge: 0.31 um above the widest NMOS (NW.d) and 0.31 um below the widest PMOS (NW.c)"
        diffusion_half     105  "half the Activ space (Act.b) to the cell side"
        poly_half           90  "half the GatPoly space (Gat.b) to the cell side"
        metal_half          90  "half the Metal1 space (M1.b) to the cell side"
        break              210  "Activ space at a diffusion break (Act.b)"
        pad_low            150  "gate pad above the NMOS: GatPoly 0.07 um (Gat.d) and Cont 0.14 um (Cnt.e) from Activ"
        pad_height         420  "Metal1 of a gate pad, 0.22 um wide, for the Metal1 area (M1.d)"
        pad_width          220  "gate pad Metal1 that a Via1 can land on"
        poly_pad           150  "half the GatPoly square around a Cont (Cnt.d)"
        contact_half        80  "half the Cont width (Cnt.a)"
        track_height       220  "Metal1 track that a Via1 with its enclosure can land on (V1.c, V1.c1)"
        track_space        180  "Metal1 space (M1.b)"
        riser_half          80  "half the Metal1 width of a riser, 0.16 um (M1.a)"
        stub_half          130  "half the width of a strip stub that a Via1 can land on"
        stub_floor         820  "lowest end of an NMOS strip stub, the wide-metal space (M1.e) above the VSS rail"
    }
}

proc reach::logic_rule {name} {
    variable logic_rules
    return [reach::table_value $logic_rules $name "row rule"]
}

#------------------------------------------------------------------------------
# Cell plans
#------------------------------------------------------------------------------

# Each plan gives the NMOS and PMOS rows as strip nets and device names in
# turn, with | at a diffusion break and - where a row has nothing.  Pads
# are gate, side (-1 left, 0 on the gate, 1 right), offset in nm and level.
# Routes join strips (n, p) and pads (g) at a level by a Metal1 bar, and
# stubs give a lone strip its pin.
namespace eval reach {
    variable logic_plans [dict create \
        logic_inv {
            ports  {A Y VDD VSS}
            nmos   {VSS XIA1 Y}
            pmos   {VDD XIA2 Y}
            pads   {{0 -1 200 pads}}
            routes {{Y track1 {n1 p1}} {A pads {g0}}}
            stubs  {}
        } \
        logic_inv_long {
            ports  {A Y VDD VSS}
            nmos   {VSS XC5 Y}
            pmos   {VDD XC6 Y}
            pads   {{0 0 0 pads}}
            routes {{Y track1 {n1 p1}} {A pads {g0}}}
            stubs  {}
        } \
        logic_nand2 {
            ports  {A B Y VDD VSS}
            nmos   {Y XLA3 LA XLA4 VSS}
            pmos   {Y XLA1 VDD XLA2 Y}
            pads   {{0 1 115 pads} {1 1 115 pads}}
            routes {{Y track1 {n0 p0 p2}} {A pads {g0}} {B pads {g1}}}
            stubs  {{LA down n1}}
        } \
        logic_switch {
            ports  {NODE CLKB VDD VSS}
            nmos   {NODE XRP VSS}
            pmos   {- - -}
            pads   {{0 1 200 pads}}
            routes {{CLKB pads {g0}}}
            stubs  {{NODE up n0}}
        }]
    foreach group {0 1 2 3} {
        dict set logic_plans trim_group_$group [list \
            ports  {EN PF PS NODE VDD VSS} \
            nmos   [list PF XPN$group VSS | VSS XPS$group PS XPT$group NODE] \
            pmos   [list PF XPI$group VDD | - - - - -] \
            pads   {{0 1 200 pads} {1 -1 200 pads} {2 0 0 track1}} \
            routes {{EN pads {g0 g1}} {PF track1 {n0 p0 g2}}} \
            stubs  {{PS up n3} {NODE up n4}}]
    }
}

proc reach::logic_names {} {
    variable logic_plans
    return [dict keys $logic_plans]
}

proc reach::logic_plan {cell} {
    variable logic_plans
    if {![dict exists $logic_plans $cell]} {
        error "logic: no logic cell '$cell' (known: [join [dict keys $logic_plans] {, }])"
    }
    return [dict get $logic_plans $cell]
}

# Device names at the gate places of both rows of a plan
proc reach::logic_plan_devices {cell} {
    set plan [reach::logic_plan $cell]
    set names {}
    foreach row {nmos pmos} {
        set gate 0
        foreach token [dict get $plan $row] {
            if {$token eq "|"} {
                set gate 0
                continue
            }
            if {$gate && $token ne "-"} { lappend names $token }
            set gate [expr {!$gate}]
        }
    }
    return $names
}

#------------------------------------------------------------------------------
# Schematics
#------------------------------------------------------------------------------

# Problems of a cell schematic against the comparator: every device of the
# cell must be a comparator device of the same name, model, width and
# length.  Returns one line a problem, none when they agree.
proc reach::logic_match {path cell comparator} {
    set devices [reach::schematic $path $cell]
    set reference [dict create]
    foreach device [reach::schematic $comparator comparator] {
        dict set reference [string toupper [dict get $device name]] $device
    }
    if {![llength $devices]} {
        return [list "$cell holds no device"]
    }
    set problems {}
    foreach device $devices {
        set name [dict get $device name]
        set key [string toupper $name]
        if {![dict exists $reference $key]} {
            lappend problems "$cell: $name is no device of the comparator"
            continue
        }
        set other [dict get $reference $key]
        if {[dict get $device model] ne [dict get $other model]} {
            lappend problems "$cell: $name is a [dict get $device model], the comparator's a [dict get $other model]"
        }
        foreach size {w l} {
            set mine [expr {[dict exists $device params $size] ? [dict get $device params $size] : "none"}]
            set theirs [expr {[dict exists $other params $size] ? [dict get $other params $size] : "none"}]
            if {$mine eq "none" || $theirs eq "none" || abs($mine - $theirs) > 1e-6} {
                set mine   [expr {$mine eq "none" ? $mine : [format %g $mine]}]
                set theirs [expr {$theirs eq "none" ? $theirs : [format %g $theirs]}]
                lappend problems "$cell: $name has $size $mine um, the comparator's $theirs um"
            }
        }
    }
    return $problems
}

# Devices of a logic cell by name, each checked against the sizes that
# the row can draw
proc reach::logic_devices {cell {path ""}} {
    global reach_root
    if {$path eq ""} {
        set path [file join $reach_root spice $cell.spice]
    }
    set devices [dict create]
    foreach device [reach::schematic $path $cell] {
        set name [dict get $device name]
        if {![regexp {^sg13_lv_(nmos|pmos)$} [dict get $device model] -> type]} {
            error "logic: $cell: $name is a [dict get $device model], not sg13_lv_nmos or sg13_lv_pmos"
        }
        foreach size {w l} {
            if {![dict exists $device params $size]} {
                error "logic: $cell: $name has no $size"
            }
        }
        set width  [format %.3f [dict get $device params w]]
        set length [format %.3f [dict get $device params l]]
        set limit [expr {$type eq "nmos" ? 1.2 : 0.9}]
        reach::number logic "$cell $name width" $width 0.15 $limit "the kit minimum"
        reach::number logic "$cell $name length" $length 0.13 2.0 "the kit minimum"
        dict set devices $name [dict create type $type width $width length $length]
    }
    return $devices
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

# One finger with one contact column a side and no gate contact.  Under
# 0.3 um the kit generator widens the diffusion at the contacts (dogbone)
# and moves them out until the GatPoly keeps its 0.07 um from that Activ.
proc reach::logic_device {type width length} {
    variable devices
    set key [list logic $type $width $length]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set generator sg13_lv_$type
    set parameters [dict merge [sg13g2::${generator}_defaults] [list \
        w $width l $length nf 1 m 1 guard 0 full_metal 1 ccols 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 topc 0 botc 0]]
    set d [string index $type 0]
    set info [reach::kit_cell $generator reach_logic_probe_[dict size $devices] $parameters \
        [list gate $type diffusion "${d}diff,${d}diffc" contacts ${d}diffc]]

    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    lassign [dict get $info contacts] cx1 cy1 cx2 cy2
    set half [reach::logic_rule contact_half]
    dict set info gate_x   [expr {($gx1 + $gx2) / 2}]
    dict set info offset   [expr {$cx2 - $half - ($gx1 + $gx2) / 2}]
    dict set info length   [expr {$gx2 - $gx1}]
    dict set info channel  [expr {$gy2 - $gy1}]
    dict set devices $key $info
    return $info
}


#------------------------------------------------------------------------------
# Cell layout
#------------------------------------------------------------------------------

# Strips and gates of a plan in nm from the first strip.  A strip is
# {x nmos-net pmos-net}, a gate {x nmos-device pmos-device left right}
# with the indices of the strips beside it.  Two fingers share a strip
# only at equal widths, because the wider diffusion would otherwise run
# beside the narrower finger's gate.
proc reach::logic_columns {cell plan devices} {
    set nmos [dict get $plan nmos]
    set pmos [dict get $plan pmos]
    if {[llength $nmos] != [llength $pmos]} {
        error "logic: $cell: the NMOS and PMOS rows differ in length"
    }
    set edge [expr {[reach::logic_rule contact_half] + 70}]
    set strips {}
    set gates {}
    set expect strip
    set after_break 0
    foreach n $nmos p $pmos {
        if {$n eq "|" || $p eq "|"} {
            if {$n ne $p || $expect ne "gate"} {
                error "logic: $cell: a break must stand in both rows between two strips"
            }
            set expect strip
            set after_break 1
            continue
        }
        if {$expect eq "strip"} {
            if {![llength $strips]} {
                set x 0
            } elseif {$after_break} {
                set x [expr {[lindex $strips end 0] + 2 * $edge + [reach::logic_rule break]}]
            } else {
                set x [expr {[lindex $gates end 0] + [lindex $gates end 5]}]
            }
            lappend strips [list $x $n $p]
            set after_break 0
            set expect gate
            continue
        }

        # gate: both rows agree on the strip offset
        set offset ""
        foreach name [list $n $p] row {nmos pmos} {
            if {$name eq "-"} continue
            if {![dict exists $devices $name]} {
                error "logic: $cell: $name is not in spice/$cell.spice"
            }
            set size [dict get $devices $name]
            if {[dict get $size type] ne $row} {
                error "logic: $cell: $name stands in the $row row but is a [dict get $size type]"
            }
            set info [reach::logic_device $row [dict get $size width] [dict get $size length]]
            if {$offset ne "" && [dict get $info offset] != $offset} {
                error "logic: $cell: the devices of gate [llength $gates] differ in contact offset"
            }
            set offset [dict get $info offset]
        }
        if {$offset eq ""} {
            error "logic: $cell: gate [llength $gates] holds no device"
        }
        set left [expr {[llength $strips] - 1}]
        lappend gates [list [expr {[lindex $strips end 0] + $offset}] $n $p $left [expr {$left + 1}] $offset]
        set expect strip
    }
    if {$expect ne "gate"} {
        error "logic: $cell: every diffusion must end on a strip"
    }

    # shared strips only between fingers of one width
    foreach row {1 2} {
        set previous ""
        foreach gate $gates {
            set name [lindex $gate $row]
            if {$name ne "-" && $previous ne ""} {
                lassign $previous other right
                if {$right == [lindex $gate 3] && [dict get $devices $other width] != [dict get $devices $name width]} {
                    error "logic: $cell: $other and $name share a strip at unequal widths"
                }
            }
            set previous [expr {$name eq "-" ? "" : [list $name [lindex $gate 4]]}]
        }
    }
    return [dict create strips $strips gates $gates]
}

# Every finger must join the nets of its schematic device.
proc reach::logic_check_nets {cell columns} {
    global reach_root
    set nodes [dict create]
    foreach device [reach::schematic [file join $reach_root spice $cell.spice] $cell] {
        dict set nodes [dict get $device name] [dict get $device nodes]
    }
    set strips [dict get $columns strips]
    foreach gate [dict get $columns gates] {
        lassign $gate gx n p left right
        foreach name [list $n $p] row {1 2} {
            if {$name eq "-"} continue
            lassign [dict get $nodes $name] drain gatenet source
            set sides [list [lindex $strips $left $row] [lindex $strips $right $row]]
            if {[lsort $sides] ne [lsort [list $drain $source]]} {
                error "logic: $cell: $name joins $drain and $source in the schematic, [join $sides { and }] in the plan"
            }
        }
    }
}

# Draws one cell in its own nm coordinates (x from its first strip, y from
# the bottom of the row) as a list of shapes and devices, with the
# terminals of every net and the x extent.
proc reach::logic_layout {cell} {
    set plan    [reach::logic_plan $cell]
    set devices [reach::logic_devices $cell]
    set columns [reach::logic_columns $cell $plan $devices]
    reach::logic_check_nets $cell $columns
    set strips  [dict get $columns strips]
    set gates   [dict get $columns gates]

    set height  [reach::logic_rule row_height]
    set low     [expr {[reach::logic_rule tap_low] + [reach::logic_rule tap_height] + [reach::logic_rule gate_to_tap]}]
    set high    [expr {$height - $low}]
    set riser   [reach::logic_rule riser_half]
    set stub    [reach::logic_rule stub_half]

    set shapes {}
    set placed {}
    set terminals [dict create]
    set contacts [dict create]
    set top 0
    set lowest $high

    # devices, and the contact span of every strip
    foreach gate $gates {
        lassign $gate gx n p left right
        foreach name [list $n $p] row {nmos pmos} column {1 2} {
            if {$name eq "-"} continue
            set size [dict get $devices $name]
            set info [reach::logic_device $row [dict get $size width] [dict get $size length]]
            lassign [dict get $info gate] -> gy1 -> gy2
            set shift [expr {$row eq "nmos" ? $low - $gy1 : $high - $gy2}]
            lappend placed [list $info $gx $shift]
            lassign [dict get $info contacts] -> cy1 -> cy2
            foreach index [list $left $right] {
                dict set contacts $column,$index [list [expr {$cy1 + $shift}] [expr {$cy2 + $shift}]]
            }
            lassign [dict get $info diffusion] -> dy1 -> dy2
            if {$row eq "nmos"} {
                set top [expr {max($top, $dy2 + $shift)}]
            } else {
                set lowest [expr {min($lowest, $cy1 + $shift)}]
            }
        }
    }

    # the NWell edge must clear both rows
    set well [reach::logic_rule well_bottom]
    set space [reach::logic_rule well_space]
    foreach entry $placed {
        lassign $entry info gx shift
        lassign [dict get $info diffusion] -> dy1 -> dy2
        if {$dy2 + $shift > $well - $space && $dy1 + $shift < $well + $space} {
            error "logic: $cell: a finger reaches within [reach::um $space] um of the NWell edge at [reach::um $well] um"
        }
    }

    # levels above the NMOS: the gate pad row and two tracks
    set pad_y1 [expr {$top + [reach::logic_rule pad_low]}]
    set pad_c  [expr {$pad_y1 + [reach::logic_rule poly_pad]}]
    set pad_y2 [expr {$pad_y1 + [reach::logic_rule pad_height]}]
    set track  [reach::logic_rule track_height]
    set levels [dict create pads [list [expr {$pad_c - $track / 2}] [expr {$pad_c + $track / 2}]]]
    set y $pad_y2
    foreach name {track1 track2} {
        set y [expr {$y + [reach::logic_rule track_space]}]
        dict set levels $name [list $y [expr {$y + $track}]]
        set y [expr {$y + $track}]
    }

    # gate columns and pads
    set pads [dict create]
    foreach pad [dict get $plan pads] {
        lassign $pad index side offset level
        lassign [lindex $gates $index] gx n p
        set name [expr {$n ne "-" ? $n : $p}]
        set length [reach::nm [dict get $devices $name length]]
        set px [expr {$gx + $side * $offset}]
        lassign [dict get $levels $level] ly1 ly2
        set pc [expr {$level eq "pads" ? $pad_c : ($ly1 + $ly2) / 2}]
        set hp [reach::logic_rule poly_pad]
        set hc [reach::logic_rule contact_half]
        lappend shapes [list poly [expr {min($gx - $length / 2, $px - $hp)}] [expr {$pc - $hp}] \
            [expr {max($gx + $length / 2, $px + $hp)}] [expr {$pc + $hp}]]
        lappend shapes [list polycont [expr {$px - $hc}] [expr {$pc - $hc}] [expr {$px + $hc}] [expr {$pc + $hc}]]
        if {$level eq "pads"} {
            set half [expr {[reach::logic_rule pad_width] / 2}]
            set metal [list metal1 [expr {$px - $half}] $pad_y1 [expr {$px + $half}] $pad_y2]
        } else {
            set half [expr {$hc + 50}]
            set metal [list metal1 [expr {$px - $half}] $ly1 [expr {$px + $half}] $ly2]
        }
        lappend shapes $metal
        dict set pads $index [dict create x $px y $pc half $half level $level metal $metal]
    }
    foreach gate $gates index [lsearch -all $gates *] {
        lassign $gate gx n p
        set name [expr {$n ne "-" ? $n : $p}]
        set length [reach::nm [dict get $devices $name length]]
        set y1 [expr {$low + [reach::nm [dict get $devices $name width]]}]
        if {$n eq "-"} {
            error "logic: $cell: gate $index has no NMOS"
        }
        if {$p ne "-"} {
            set y2 [expr {$high - [reach::nm [dict get $devices $p width]]}]
        } elseif {[dict exists $pads $index]} {
            set y2 [expr {[dict get $pads $index y] + [reach::logic_rule poly_pad]}]
        } else {
            error "logic: $cell: gate $index has neither a PMOS nor a pad"
        }
        lappend shapes [list poly [expr {$gx - $length / 2}] $y1 [expr {$gx + $length / 2}] $y2]
    }

    # the PMOS must clear the highest track in use
    set used [lmap route [dict get $plan routes] {lindex $route 1}]
    foreach name {track2 track1} {
        if {$name in $used} {
            set clear [expr {[lindex [dict get $levels $name] 1] + [reach::logic_rule track_space]}]
            if {$clear > $lowest} {
                error "logic: $cell: $name reaches [reach::um $clear] um, over the PMOS contacts at [reach::um $lowest] um"
            }
            break
        }
    }

    # supply strips
    foreach strip $strips index [lsearch -all $strips *] {
        lassign $strip x n p
        if {$n eq "VSS"} {
            lassign [dict get $contacts 1,$index] -> cy2
            lappend shapes [list metal1 [expr {$x - $riser}] 0 [expr {$x + $riser}] $cy2]
        }
        if {$p eq "VDD"} {
            lassign [dict get $contacts 2,$index] cy1
            lappend shapes [list metal1 [expr {$x - $riser}] $cy1 [expr {$x + $riser}] $height]
        }
    }

    # routes: a riser from every anchor to the level, and a bar along it
    foreach route [dict get $plan routes] {
        lassign $route net level anchors
        lassign [dict get $levels $level] ly1 ly2
        set xs {}
        foreach anchor $anchors {
            if {![regexp {^([npg])(\d+)$} $anchor -> kind index]} {
                error "logic: $cell: anchor '$anchor' is not n, p or g with an index"
            }
            if {$kind eq "g"} {
                set pad [dict get $pads $index]
                set px [dict get $pad x]
                set half [dict get $pad half]
                dict lappend terminals $net [dict get $pad metal]
                if {[dict get $pad level] eq "pads" && $level ne "pads"} {
                    set shape [list metal1 [expr {$px - $half}] $pad_y1 [expr {$px + $half}] $ly2]
                    lappend shapes $shape
                    dict lappend terminals $net $shape
                }
                lappend xs [expr {$px - $half}] [expr {$px + $half}]
                continue
            }
            set column [expr {$kind eq "n" ? 1 : 2}]
            lassign [lindex $strips $index] sx
            if {[lindex $strips $index $column] ne $net} {
                error "logic: $cell: strip $anchor is [lindex $strips $index $column], not $net"
            }
            lassign [dict get $contacts $column,$index] cy1 cy2
            if {$kind eq "n"} {
                set shape [list metal1 [expr {$sx - $riser}] $cy1 [expr {$sx + $riser}] $ly2]
            } else {
                set shape [list metal1 [expr {$sx - $riser}] $ly1 [expr {$sx + $riser}] $cy2]
            }
            lappend shapes $shape
            dict lappend terminals $net $shape
            lappend xs [expr {$sx - $riser}] [expr {$sx + $riser}]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[llength $anchors] > 1} {
            set shape [list metal1 $x1 $ly1 $x2 $ly2]
            lappend shapes $shape
            dict set terminals $net [linsert [dict get $terminals $net] 0 $shape]
        }
    }

    # stubs give a lone strip Metal1 to take a via
    foreach entry [dict get $plan stubs] {
        lassign $entry net direction anchor
        regexp {^n(\d+)$} $anchor -> index
        lassign [lindex $strips $index] sx n
        if {$n ne $net} {
            error "logic: $cell: strip $anchor is $n, not $net"
        }
        lassign [dict get $contacts 1,$index] cy1 cy2
        if {$direction eq "up"} {
            set shape [list metal1 [expr {$sx - $stub}] $cy1 [expr {$sx + $stub}] $pad_y2]
        } else {
            set shape [list metal1 [expr {$sx - $stub}] [reach::logic_rule stub_floor] [expr {$sx + $stub}] $cy2]
        }
        lappend shapes $shape
        dict lappend terminals $net $shape
    }

    # x extent: every device cell and every shape with half its space
    set xs {}
    foreach entry $placed {
        lassign $entry info gx
        lassign [dict get $info cell] cx1 -> cx2
        lassign [dict get $info diffusion] dx1 -> dx2
        set centre [dict get $info gate_x]
        set half [reach::logic_rule diffusion_half]
        lappend xs [expr {$gx + $cx1 - $centre}] [expr {$gx + $cx2 - $centre}] \
            [expr {$gx + $dx1 - $centre - $half}] [expr {$gx + $dx2 - $centre + $half}]
    }
    foreach shape $shapes {
        lassign $shape layer x1 -> x2
        set half [reach::logic_rule [expr {$layer eq "metal1" ? "metal_half" : "poly_half"}]]
        lappend xs [expr {$x1 - $half}] [expr {$x2 + $half}]
    }
    return [dict create shapes $shapes devices $placed terminals $terminals \
        x1 [tcl::mathfunc::min {*}$xs] x2 [tcl::mathfunc::max {*}$xs] ports [dict get $plan ports]]
}

#------------------------------------------------------------------------------
# Row
#------------------------------------------------------------------------------

# Rails, taps and well of one cell from x1 to x2 (nm, absolute)
proc reach::logic_frame {x1 x2 y} {
    set height [reach::logic_rule row_height]
    set rail   [reach::logic_rule rail_height]
    set tap1   [reach::logic_rule tap_low]
    set tap2   [expr {$tap1 + [reach::logic_rule tap_height]}]
    set middle [expr {($tap1 + $tap2) / 2}]

    # substrate tap, with the pSD area that a narrow cell can miss
    set inset [reach::logic_rule substrate_inset]
    set over  [reach::logic_rule implant_over]
    set area  [expr {($x2 - $x1 - 2 * $inset + 2 * $over) * ($tap2 - $tap1 + 2 * $over)}]
    if {$area < [reach::logic_rule implant_area]} {
        error "logic: a cell [reach::um [expr {$x2 - $x1}]] um wide is too narrow for the pSD area of its substrate tap (pSD.k)"
    }
    reach::draw psd [expr {$x1 + $inset}] [expr {$y + $tap1}] [expr {$x2 - $inset}] [expr {$y + $tap2}]
    set margin [expr {$inset + 70}]
    reach::logic_contacts psc [expr {$x1 + $margin}] [expr {$x2 - $margin}] [expr {$y + $middle}]

    # well tap and well
    set inset [reach::logic_rule tap_inset]
    reach::draw nsd [expr {$x1 + $inset}] [expr {$y + $height - $tap2}] [expr {$x2 - $inset}] [expr {$y + $height - $tap1}]
    reach::draw nwell $x1 [expr {$y + [reach::logic_rule well_bottom]}] $x2 [expr {$y + $height}]
    set margin [expr {$inset + 70}]
    reach::logic_contacts nsc [expr {$x1 + $margin}] [expr {$x2 - $margin}] [expr {$y + $height - $middle}]

    set vss [list metal1 $x1 $y $x2 [expr {$y + $rail}]]
    set vdd [list metal1 $x1 [expr {$y + $height - $rail}] $x2 [expr {$y + $height}]]
    reach::draw {*}$vss
    reach::draw {*}$vdd
    return [dict create VSS [list $vss] VDD [list $vdd]]
}

# A row of contacts at the tap pitch, centred between x1 and x2
proc reach::logic_contacts {type x1 x2 y} {
    set size  [expr {2 * [reach::logic_rule contact_half]}]
    set pitch [reach::logic_rule tap_pitch]
    set room  [expr {$x2 - $x1 - $size}]
    if {$room < 0} {
        error "logic: no room for a $type contact between [reach::um $x1] and [reach::um $x2] um"
    }
    set count [expr {$room / $pitch + 1}]
    set start [expr {$x1 + ($x2 - $x1 - ($count - 1) * $pitch - $size) / 2}]
    set start [expr {$start - $start % 5}]
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$start + $k * $pitch}]
        reach::draw $type $cx [expr {$y - $size / 2}] [expr {$cx + $size}] [expr {$y + $size / 2}]
    }
}

proc reach::logic_um {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [reach::um $x1] [reach::um $y1] [reach::um $x2] [reach::um $y2]]
}

# Draws the cells of a row abutting from origin (lower left, um) into the
# edit cell.  An entry is a cell name, or a name and "mirrored" for the
# cell flipped left to right in its own outline.  Returns the outline, the
# height and, for every cell in order, its name, mirroring, outline and
# the Metal1 shapes of each port, all in um.
proc reach::logic_row {args} {
    set p [reach::options logic_row {cells {} origin {0 0}} $args]
    set entries [dict get $p cells]
    if {![llength $entries]} {
        reach::fail logic_row "cells is empty"
    }
    if {[llength [dict get $p origin]] != 2} {
        reach::fail logic_row "origin must be an x y pair in um"
    }
    foreach value [dict get $p origin] {
        reach::number logic_row origin $value -10000.0 10000.0
    }
    set known [reach::logic_names]
    foreach entry $entries {
        if {[llength $entry] < 1 || [llength $entry] > 2 || [lindex $entry 0] ni $known} {
            reach::fail logic_row "entry '$entry' is not a logic cell ([join $known {, }]) with an optional 'mirrored'"
        }
        if {[llength $entry] == 2 && [lindex $entry 1] ne "mirrored"} {
            reach::fail logic_row "entry '$entry' ends in '[lindex $entry 1]', not 'mirrored'"
        }
    }

    lassign [lmap v [dict get $p origin] {reach::nm $v}] ox oy
    set height [reach::logic_rule row_height]
    set x $ox
    set placed {}
    foreach entry $entries {
        lassign $entry cell mirror
        set mirrored [expr {$mirror eq "mirrored"}]
        set layout [reach::logic_layout $cell]
        set lx1 [dict get $layout x1]
        set lx2 [dict get $layout x2]
        set width [expr {$lx2 - $lx1}]

        # local x to row x, flipped about the middle of the cell if asked
        if {$mirrored} {
            set map [list -1 [expr {$x + $lx2}]]
        } else {
            set map [list 1 [expr {$x - $lx1}]]
        }
        lassign $map sign shift
        set transform [list apply {{sign shift oy shape} {
            lassign $shape layer x1 y1 x2 y2
            set a [expr {$sign * $x1 + $shift}]
            set b [expr {$sign * $x2 + $shift}]
            list $layer [expr {min($a, $b)}] [expr {$y1 + $oy}] [expr {max($a, $b)}] [expr {$y2 + $oy}]
        }} $sign $shift $oy]

        set ports [reach::logic_frame $x [expr {$x + $width}] $oy]
        foreach shape [dict get $layout shapes] {
            reach::draw {*}[{*}$transform $shape]
        }
        foreach entry [dict get $layout devices] {
            lassign $entry info gx yshift
            lassign [dict get $info cell] cx1 cy1
            set centre [expr {$sign * $gx + $shift}]
            reach::at [expr {$centre - [dict get $info gate_x] + $cx1}] [expr {$oy + $yshift + $cy1}] \
                [expr {$centre - [dict get $info gate_x] + $cx1}] [expr {$oy + $yshift + $cy1}]
            getcell [dict get $info def]
            select clear
        }
        dict for {net shapes} [dict get $layout terminals] {
            dict set ports $net [lmap shape $shapes {{*}$transform $shape}]
        }
        foreach port [dict get $layout ports] {
            if {![dict exists $ports $port]} {
                error "logic: $cell: port $port has no metal"
            }
        }
        set result [dict create]
        dict for {net shapes} $ports {
            dict set result $net [lmap shape $shapes {reach::logic_um $shape}]
        }
        lappend placed [dict create cell $cell mirrored $mirrored \
            outline [lmap v [list $x $oy [expr {$x + $width}] [expr {$oy + $height}]] {reach::um $v}] \
            ports $result]
        set x [expr {$x + $width}]
    }
    return [dict create outline [lmap v [list $ox $oy $x [expr {$oy + $height}]] {reach::um $v}] \
        height [reach::um $height] cells $placed]
}
