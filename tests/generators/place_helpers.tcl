#------------------------------------------------------------------------------
# place_helpers.tcl: GDS reading, placement and clash helpers
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases place]
set work  [file join $root build tests place]
file mkdir $work

foreach part {common logic place} {
    source [file join $root mag lib $part.tcl]
}

proc same {name got expected} {
    verdict $name [expr {$got eq $expected ? "" : "got {$got}, not {$expected}"}]
}

#------------------------------------------------------------------------------
# GDS writer for the test inputs
#------------------------------------------------------------------------------

proc record {type kind {data ""}} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $kind]$data
}

proc text {value} {
    if {[string length $value] % 2} { append value \0 }
    return $value
}

# Eight-byte GDS real of a positive value
proc real8 {value} {
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    set bytes [binary format cu [expr {64 + $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format cu [expr {($mantissa >> $shift) & 0xff}]]
    }
    return $bytes
}

proc boundary {layer datatype x1 y1 x2 y2} {
    return [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][record 0x11 0]
}

proc polygon {layer points} {
    return [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S 0]][record 0x10 3 [binary format I* $points]][record 0x11 0]
}

proc path {layer width points} {
    return [record 0x09 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S 0]][record 0x0F 3 [binary format I $width]][record 0x10 3 [binary format I* $points]][record 0x11 0]
}

proc label {layer string x y} {
    return [record 0x0C 0][record 0x0D 2 [binary format S $layer]][record 0x16 2 [binary format S 25]][record 0x10 3 [binary format I* [list $x $y]]][record 0x19 6 [text $string]][record 0x11 0]
}

proc sref {name x y} {
    return [record 0x0A 0][record 0x12 6 [text $name]][record 0x10 3 [binary format I* [list $x $y]]][record 0x11 0]
}

proc structure {name body} {
    return [record 0x05 2 [binary format S* [lrepeat 12 0]]][record 0x06 6 [text $name]]$body[record 0x07 0]
}

proc library {structures {metres 1e-9}} {
    set data [record 0x00 2 [binary format S 600]][record 0x01 2 [binary format S* [lrepeat 12 0]]]
    append data [record 0x02 6 [text lib]][record 0x03 5 [real8 [expr {$metres / 1e-6}]][real8 $metres]]
    return $data[join $structures ""][record 0x04 0]
}

proc write_case {name data} {
    set path [file join $::work $name.gds]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

set status [catch {

    #--------------------------------------------------------------------------
    # GDS reader
    #--------------------------------------------------------------------------

    set body [boundary 8 0 0 0 1000 400][boundary 10 0 -200 100 300 2000][label 8 VDD 500 200]
    set good [write_case good [library [list [structure other [boundary 8 0 0 0 9000 9000]] \
        [structure cell $body]]]]
    set cell [reach::gds_cell $good cell]
    same gds_box [dict get $cell box] {-200 0 1000 2000}
    same gds_shapes [lsort [dict get $cell shapes]] [lsort {{8 0 0 0 1000 400} {10 0 -200 100 300 2000}}]
    same gds_label [dict get $cell labels] {{VDD 8 25 500 200}}

    set half [write_case half_nm [library [list [structure cell $body]] 5e-10]]
    same gds_half_nanometre [dict get [reach::gds_cell $half cell] box] {-100 0 500 1000}

    set bent [write_case polygon [library [list [structure cell [polygon 8 {0 0 600 0 600 200 200 200 200 900 0 900 0 0}]]]]]
    same gds_polygon_bounds [dict get [reach::gds_cell $bent cell] box] {0 0 600 900}

    set wire [write_case path [library [list [structure cell [path 10 200 {0 0 1000 0}]]]]]
    same gds_path_width [dict get [reach::gds_cell $wire cell] box] {-100 -100 1100 100}

    set nested [write_case nested [library [list [structure leaf [boundary 8 0 0 0 10 10]] \
        [structure cell "[boundary 8 0 0 0 50 50][sref leaf 100 100]"]]]]
    refusal gds_instance_refused "gds $nested" "only flat cells" [list reach::gds_cell $nested cell]
    same gds_instance_skipped [dict get [reach::gds_cell $nested cell skip] box] {0 0 50 50}

    refusal gds_missing_file "gds [file join $cases absent.gds]" "cannot read" \
        [list reach::gds_cell [file join $cases absent.gds] cell]
    refusal gds_not_gds "gds [file join $cases not_gds.txt]" "not a GDS file" \
        [list reach::gds_cell [file join $cases not_gds.txt] cell]

    set handle [open $good rb]
    set bytes [read $handle]
    close $handle
    set cut [write_case cut [string range $bytes 0 [expr {[string length $bytes] / 2}]]]
    refusal gds_cut_in_half "gds $cut" "past the end" [list reach::gds_cell $cut cell]
    set open [write_case no_endlib [string range $bytes 0 end-4]]
    refusal gds_no_endlib "gds $open" "without ENDLIB" [list reach::gds_cell $open cell]

    refusal gds_cell_absent "gds $good" "holds cell absent 0 times" [list reach::gds_cell $good absent]
    set twice [write_case twice [library [list [structure cell $body] [structure cell $body]]]]
    refusal gds_cell_twice "gds $twice" "2 times" [list reach::gds_cell $twice cell]
    set empty [write_case empty [library [list [structure cell [label 8 A 0 0]]]]]
    refusal gds_cell_empty "gds $empty" "holds no shape" [list reach::gds_cell $empty cell]
    set garbled [write_case garbled_xy [library [list [structure cell \
        [record 0x08 0][record 0x0D 2 [binary format S 8]][record 0x10 3 [binary format S 7]][record 0x11 0]]]]]
    refusal gds_garbled_xy "gds $garbled" "XY record is garbled" [list reach::gds_cell $garbled cell]

    #--------------------------------------------------------------------------
    # Boxes and orientations
    #--------------------------------------------------------------------------

    same gap_apart         [reach::box_gap {0 0 10 10} {15 0 20 10}] 5
    same gap_apart_swapped [reach::box_gap {15 0 20 10} {0 0 10 10}] 5
    same gap_touch         [reach::box_gap {0 0 10 10} {10 0 20 10}] 0
    same gap_overlap       [reach::box_gap {0 0 10 10} {7 2 20 8}] -3
    same gap_overlap_swapped [reach::box_gap {7 2 20 8} {0 0 10 10}] -3
    same gap_diagonal      [reach::box_gap {0 0 10 10} {13 14 20 20}] 4

    foreach {orientation expected} {0 {3 1} 90 {1 -3} 180 {-3 -1} 270 {-1 3} h {-3 1} v {3 -1}} {
        same turn_$orientation [reach::turn $orientation 3 1] $expected
    }
    refusal turn_unknown reach::turn "not one of" {reach::turn 45 1 1}

    set small [dict create name small box {0 0 4 2} shapes {{8 0 0 0 4 2}} labels {{A 8 25 1 1}}]
    set moved [reach::arrange $small 90 10 20]
    same arrange_box [dict get $moved box] {10 20 12 24}
    same arrange_label [dict get $moved labels] {{A 8 25 11 23}}
    same arrange_origin [dict get $moved origin] {10 24}

    #--------------------------------------------------------------------------
    # Clashes
    #--------------------------------------------------------------------------

    proc two {gap {layer 8}} {
        return [dict create \
            a [dict create box {0 0 100 100} shapes {{8 0 0 0 100 100}}] \
            b [dict create box [list [expr {100 + $gap}] 0 [expr {200 + $gap}] 100] \
                shapes [list [list $layer 0 [expr {100 + $gap}] 0 [expr {200 + $gap}] 100]]]]
    }
    same clash_inside_space  [reach::clashes [two 179] {8 0 180}] {{a b 8 0 179}}
    same clash_at_space      [reach::clashes [two 180] {8 0 180}] {}
    same clash_other_layer   [reach::clashes [two 0 10] {8 0 180}] {}
    same clash_overlap       [reach::clashes [two -50] {8 0 180}] {{a b 8 0 -50}}
    foreach {name shapes} {
        clash_worst_first  {{8 0 250 0 300 100} {8 0 200 0 240 100}}
        clash_worst_second {{8 0 200 0 240 100} {8 0 250 0 300 100}}
    } {
        set pair [dict create a [dict create box {0 0 100 100} shapes {{8 0 0 0 100 100}}] \
            b [dict create box {200 0 300 100} shapes $shapes]]
        same $name [reach::clashes $pair {8 0 180}] {{a b 8 0 100}}
    }

    #--------------------------------------------------------------------------
    # Array units and plane
    #--------------------------------------------------------------------------

    set array [dict create name array shapes {
        {67 0 0 0 100 100} {67 0 100 0 200 50} {67 0 200 0 300 300}
        {67 0 500 0 600 100}
        {36 0 220 220 280 280} {36 0 520 20 580 80}
    } labels {{VSS 67 25 50 50}}]
    set joined [reach::net_shapes $array VSS 67 67]
    same net_joined [lsort $joined] [lsort {{0 0 100 100} {100 0 200 50} {200 0 300 300}}]
    refusal net_no_label reach::net_shapes "no label GND" {reach::net_shapes $array GND 67 67}
    same units_split [reach::units_on $array $joined] {{{220 220 280 280}} {{520 20 580 80}}}

    set units {{0 0 100 100} {300 0 400 100}}
    same plane_bridge_at_reach [reach::plane $units {} 50 100 0] \
        {{-50 -50 150 150} {250 -50 450 150} {150 -50 250 150}}
    same plane_past_reach      [llength [reach::plane $units {} 50 99 0]] 2
    same plane_keep_out        [llength [reach::plane $units {{195 0 205 100}} 50 100 10]] 2
    same plane_keep_at_clearance [llength [reach::plane $units {{195 160 205 400}} 50 100 10]] 3
    same plane_keep_inside_clear [llength [reach::plane $units {{195 159 205 400}} 50 100 10]] 2
    same plane_column [lindex [reach::plane {{0 0 100 100} {0 300 100 400}} {} 50 100 0] end] \
        {-50 150 150 250}

    #--------------------------------------------------------------------------
    # Free spot
    #--------------------------------------------------------------------------

    set region {-1000 -1000 1000 1000}
    same spot_free [reach::free_spot {{0 0 100 100}} 1 {{300 0 400 100}} $region 50 10 500] {0 0}
    same spot_nearer_left [reach::free_spot {{0 0 100 100}} 1 {{40 -500 200 500}} $region 0 10 500] {-60 0}
    same spot_nearer_right [reach::free_spot {{0 0 100 100}} 1 {{-100 -500 60 500}} $region 0 10 500] {60 0}
    same spot_mirrored [reach::free_spot {{100 0 200 100} {-200 0 -100 100}} {1 -1} \
        {{0 -500 150 500}} $region 0 10 500] {50 0}
    same spot_hold_point [reach::free_spot {{0 0 100 100}} 1 {{40 -500 200 500}} $region 0 10 500 \
        {{90 50}} 10] {}
    same spot_region [reach::free_spot {{0 0 100 100}} 1 {{40 -500 200 500}} {0 -1000 1000 1000} 0 10 500] \
        {200 0}
    same spot_limit [reach::free_spot {{0 0 100 100}} 1 {{40 -500 200 500}} {0 -1000 1000 1000} 0 10 190] {}
    refusal spot_step reach::free_spot "must be positive" \
        {reach::free_spot {{0 0 1 1}} 1 {} {0 0 9 9} 0 0 10}
    refusal spot_signs reach::free_spot "2 boxes but 1 signs" \
        {reach::free_spot {{0 0 1 1} {2 2 3 3}} 1 {} {0 0 9 9} 0 1 10}

    # halos: the grown box keeps the gap, the bare box holds the point
    set obstacle {{150 -500 250 500}}
    same spot_halo_at_gap   [reach::free_spot {{0 0 100 100}} 1 $obstacle $region 0 10 500 {} 0 {{0 0 50 0}}] {0 0}
    same spot_halo_past_gap [reach::free_spot {{0 0 100 100}} 1 $obstacle $region 0 10 500 {} 0 {{0 0 51 0}}] {-10 0}
    same spot_halo_region   [reach::free_spot {{0 0 100 100}} 1 {} {-20 -1000 1000 1000} 0 10 500 {} 0 \
        {{30 0 0 0}}] {10 0}
    same spot_halo_mirrored [reach::free_spot {{100 0 200 100} {-200 0 -100 100}} {1 -1} \
        {{250 -500 350 500} {-350 -500 -250 500}} $region 0 10 500 {} 0 {{0 0 60 0} {60 0 0 0}}] {-10 0}
    same spot_halo_point    [reach::free_spot {{0 0 100 100}} 1 {} $region 0 10 500 {{95 50}} 10 \
        {{0 0 50 0}}] {10 0}
    refusal spot_halo_count reach::free_spot "1 boxes but 2 halos" \
        {reach::free_spot {{0 0 1 1}} 1 {} {0 0 9 9} 0 1 10 {} 0 {{0 0 0 0} {0 0 0 0}}}
    refusal spot_halo_short reach::free_spot "is not four margins" \
        {reach::free_spot {{0 0 1 1}} 1 {} {0 0 9 9} 0 1 10 {} 0 {{0 0 0}}}
    refusal spot_halo_negative reach::free_spot "not a whole nm of 0 or more" \
        {reach::free_spot {{0 0 1 1}} 1 {} {0 0 9 9} 0 1 10 {} 0 {{0 -5 0 0}}}
    refusal spot_halo_garbled reach::free_spot "not a whole nm of 0 or more" \
        {reach::free_spot {{0 0 1 1}} 1 {} {0 0 9 9} 0 1 10 {} 0 {{0 x 0 0}}}

    #--------------------------------------------------------------------------
    # Well ring round logic cells
    #--------------------------------------------------------------------------

    # an inverter: NWell over the top, substrate tap under its pSD, NMOS,
    # PMOS and well tap, and the two rails
    set inverter {
        {31 0 0 2380 1430 4460}
        {1 0 185 240 1245 540} {14 0 155 210 1275 570}
        {1 0 310 870 1120 1170}
        {1 0 310 2990 1120 3590} {1 0 240 3920 1190 4220}
        {8 0 0 0 1430 600} {8 0 0 3860 1430 4460}
    }
    set frame [reach::ring_frame $inverter 300]
    same frame_inner   [dict get $frame inner] {-295 -240 1725 4460}
    same frame_hole    [dict get $frame hole] {-55 0 1485 2380}
    same frame_outline [dict get $frame outline] {-905 -850 2335 5070}

    # N+ Activ below the well takes 0.31 um, a tap under pSD 0.24 um
    proc framed {extra} {
        return [lindex [dict get [reach::ring_frame [concat $::inverter $extra] 300] inner] 0]
    }
    same frame_ndiff_at_limit   [framed {{1 0 255 870 400 1170}}] -295
    same frame_ndiff_past_limit [framed {{1 0 250 870 400 1170}}] -300
    same frame_ptap_at_limit    [framed {{1 0 185 240 400 540}}] -295
    same frame_ptap_past_limit  [framed {{1 0 180 240 400 540}}] -300
    same frame_uncovered_tap    [framed {{1 0 180 700 400 800}}] -370
    same frame_well_activ       [framed {{1 0 -85 2990 400 3590}}] -295
    same frame_well_activ_past  [framed {{1 0 -90 2990 400 3590}}] -300
    same frame_metal_at_limit   [framed {{8 0 -75 1000 200 1200}}] -295
    same frame_metal_past_limit [framed {{8 0 -80 1000 200 1200}}] -300
    same frame_lowest_first  [lindex [dict get [reach::ring_frame [concat {{1 0 200 900 400 1100}} \
        {{1 0 250 700 400 1100}} $inverter] 300] inner] 0] -350
    same frame_lowest_second [lindex [dict get [reach::ring_frame [concat {{1 0 250 700 400 1100}} \
        {{1 0 200 900 400 1100}} $inverter] 300] inner] 0] -350
    same frame_top_at_limit   [lindex [dict get [reach::ring_frame [concat $inverter {{1 0 300 4000 400 4250}}] 300] inner] 3] 4460
    same frame_top_past_limit [lindex [dict get [reach::ring_frame [concat $inverter {{1 0 300 4000 400 4255}}] 300] inner] 3] 4465
    same frame_lower_well [lindex [dict get [reach::ring_frame [concat $inverter {{31 0 1430 2000 2000 4460}}] 300] hole] 3] 2000

    refusal frame_no_well reach::ring_frame "no NWell" \
        [list reach::ring_frame [lrange $inverter 1 end] 300]
    refusal frame_no_diffusion reach::ring_frame "no Activ below" \
        {reach::ring_frame {{31 0 0 0 100 100} {1 0 10 10 20 20}} 300}
    refusal frame_short_shape reach::ring_frame "layer datatype x1" \
        [list reach::ring_frame [concat $inverter {{1 0 1 2 3}}] 300]
    refusal frame_garbled_shape reach::ring_frame "not a whole nm" \
        [list reach::ring_frame [concat $inverter {{1 0 1 2 3 x}}] 300]
    refusal frame_no_width reach::ring_frame "tap width" [list reach::ring_frame $inverter 0]
    refusal frame_garbled_width reach::ring_frame "tap width" [list reach::ring_frame $inverter 0.3]

    #--------------------------------------------------------------------------
    # Buried layer under large wells
    #--------------------------------------------------------------------------

    same buried_at_limit   [reach::buried_layer {{31 0 0 0 2990 4000}}] {{1000 1000 1990 3000}}
    same buried_past_width [reach::buried_layer {{31 0 0 0 2985 4000}}] {}
    same buried_past_height [reach::buried_layer {{31 0 0 0 4000 2985}}] {}
    same buried_other_layer [reach::buried_layer {{1 0 0 0 4000 4000} {31 2 0 0 4000 4000}}] {}
    same buried_two_wells  [reach::buried_layer {{31 0 0 0 1000 1000} {31 0 0 0 3000 3000}}] {{1000 1000 2000 2000}}
    refusal buried_garbled reach::buried_layer "is not" {reach::buried_layer {{31 0 0 0 3000}}}

    #--------------------------------------------------------------------------
    # Balanced input pins
    #--------------------------------------------------------------------------

    same pins_balanced     [reach::balanced_offset {100 50} {100 10} 0 0 0 100] 20
    same pins_off_grid     [reach::balanced_offset {100 52} {100 10} 0 0 0 100] 20
    same pins_far_lower    [reach::balanced_offset {100 10} {100 50} 0 0 0 100] {}
    same pins_miss_at_limit   [reach::balanced_offset {100 55} {100 10} 0 0 0 20] 20
    same pins_miss_past_limit [reach::balanced_offset {100 56} {100 10} 0 0 0 20] {}
    same pins_most_past    [reach::balanced_offset {100 50} {100 10} 0 0 0 15] {}
    same pins_least_past   [reach::balanced_offset {100 50} {100 10} 0 0 25 100] {}
    same pins_axis_moved   [reach::balanced_offset {1100 50} {1100 10} 0 1000 0 100] 20
    refusal pins_short_point reach::balanced_offset "not a point" \
        {reach::balanced_offset {100} {100 10} 0 0 0 100}
    refusal pins_garbled_edge reach::balanced_offset "edge 'x'" \
        {reach::balanced_offset {100 50} {100 10} x 0 0 100}
    refusal pins_no_span reach::balanced_offset "no span" \
        {reach::balanced_offset {100 50} {100 10} 0 0 50 40}

    #--------------------------------------------------------------------------
    # Via sites
    #--------------------------------------------------------------------------

    set strip {{0 0 2000 200}}
    same via_sites_clear [reach::via_sites $strip $strip {{900 0 1000 200}} 100 250 300] \
        {{100 100} {1350 100} {1850 100}}
    same via_sites_past_clearance [reach::via_sites $strip $strip {{900 0 1000 200}} 100 251 300] \
        {{100 100} {1600 100}}
    same via_sites_no_lower [reach::via_sites {{0 0 1000 200}} {{0 0 150 200}} {} 100 0 300] {}

    #--------------------------------------------------------------------------
    # Port nets
    #--------------------------------------------------------------------------

    set cell_path [file join $cases cell.spice]
    set top [file join $cases comparator.spice]
    same ports_subcircuit [reach::port_nets $cell_path cell $top Xsub] {A IN Y OUT VDD VDD VSS VSS}
    same ports_devices [reach::port_nets $cell_path cell $top XB {XN1 XB1 XP1 XB2}] \
        {Y OUT A MID VSS VSS VDD VDD}
    same ports_rail [reach::port_nets $cell_path cell $top XB {XN1 XB1}] {Y OUT A MID VSS VSS VDD VDD}
    refusal ports_two_nets "reach::port_nets XB" "meets both" \
        [list reach::port_nets $cell_path cell $top XB {XN1 XB1 XP1 XA2}]
    refusal ports_missing_device "reach::port_nets XB" "has no device XQ" \
        [list reach::port_nets $cell_path cell $top XB {XN1 XQ}]
    refusal ports_model "reach::port_nets XB" "is a sg13_lv_nmos" \
        [list reach::port_nets $cell_path cell $top XB {XN1 XB2}]
    refusal ports_unmet "reach::port_nets XB" "port RING" \
        [list reach::port_nets $cell_path cell_ring $top XB {XN1 XB1}]
    refusal ports_odd_list "reach::port_nets XB" "pairs" \
        [list reach::port_nets $cell_path cell $top XB {XN1}]
    refusal ports_wrong_cell "reach::port_nets Xsub" "is a cell, not a cell_ring" \
        [list reach::port_nets $cell_path cell_ring $top Xsub]
    if {[catch {reach::port_nets [file join $cases absent.spice] cell $top XB {XN1 XB1}} message]
            && [string match "spice: cannot read*" $message]} {
        verdict ports_missing_file ""
    } else {
        verdict ports_missing_file "accepted or wrong message '$message'"
    }
} message]
if {$status} {
    puts stderr "error: $message"
    exit 1
}
exit 0
