#------------------------------------------------------------------------------
# comparator.tcl: placement of the comparator's cells
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]
source [file join [file dirname [info script]] lib route.tcl]

#------------------------------------------------------------------------------
# Cells and instances
#------------------------------------------------------------------------------

# Outline in um of a cell whose GDS has not been built yet
set outlines {
    pair_pmos_input  {20.6 8.2}
    pair_pmos_latch  {11.0 7.2}
    pair_nmos_min    {14.0 5.8}
    tail_pmos        {12.0 6.6}
    mim_trim         {41.8 28.3}
    logic_inv        {1.5  4.5}
    logic_inv_long   {2.9  4.5}
    logic_nand2      {2.0  4.5}
    logic_switch     {1.1  4.5}
    trim_group_0     {3.0  4.5}
    trim_group_1     {2.9  4.5}
    trim_group_2     {2.9  4.5}
    trim_group_3     {2.9  4.5}
}

# Instance, cell, orientation (as getcell takes it) and the devices of the
# cell with the comparator devices they stand for.  With no devices the
# comparator holds the cell as a subcircuit instance.  P lies on the right
# of the axis and Q on the left, as the array's plate nets do.
set instances {
    Xcaps  mim_trim         90  {}
    Xpair  pair_pmos_input  0   {}
    Xlatch pair_nmos_min    0   {}
    XT     tail_pmos        0   {XT XT}
    XPAB   pair_pmos_latch  h   {XMA1 XPA XMB1 XPB}
    XIB    logic_inv        h   {XIA1 XIB1 XIA2 XIB2}
    XC5    logic_inv_long   0   {XC5 XC5 XC6 XC6}
    XIA    logic_inv        0   {XIA1 XIA1 XIA2 XIA2}
    XLB    logic_nand2      h   {XLA1 XLB1 XLA2 XLB2 XLA3 XLB3 XLA4 XLB4}
    XC1    logic_inv        h   {XIA1 XC1 XIA2 XC2}
    XC3    logic_inv        0   {XIA1 XC3 XIA2 XC4}
    XLA    logic_nand2      0   {XLA1 XLA1 XLA2 XLA2 XLA3 XLA3 XLA4 XLA4}
    XRQ    logic_switch     h   {XRP XRQ}
    XRP    logic_switch     0   {XRP XRP}
    XRB    logic_switch     h   {XRP XRB}
    XRA    logic_switch     0   {XRP XRA}
    XP0    trim_group_0     0   {XPN0 XPN0 XPI0 XPI0 XPS0 XPS0 XPT0 XPT0}
    XP1    trim_group_1     0   {XPN1 XPN1 XPI1 XPI1 XPS1 XPS1 XPT1 XPT1}
    XP2    trim_group_2     0   {XPN2 XPN2 XPI2 XPI2 XPS2 XPS2 XPT2 XPT2}
    XP3    trim_group_3     0   {XPN3 XPN3 XPI3 XPI3 XPS3 XPS3 XPT3 XPT3}
    XQ0    trim_group_0     h   {XPN0 XQN0 XPI0 XQI0 XPS0 XQS0 XPT0 XQT0}
    XQ1    trim_group_1     h   {XPN1 XQN1 XPI1 XQI1 XPS1 XQS1 XPT1 XQT1}
    XQ2    trim_group_2     h   {XPN2 XQN2 XPI2 XQI2 XPS2 XQS2 XPT2 XQT2}
    XQ3    trim_group_3     h   {XPN3 XQN3 XPI3 XQI3 XPS3 XQS3 XPT3 XQT3}
}

# Nets whose terminals the wiring estimate reads
set tracked {P Q XA XB CLKB CLKI INP INN}
set metals  {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1}

# Spaces in nm: between the ringed cells of the core, around the logic
# cells, whose NWell reaches their sides (NW.b), and from the cells to
# the outer ring
set gap        400
set well_gap   650
set margin     300

# A trim group holds its via point at least this far inside its box
set keep       300
set ring_width 400

# Tap width in nm of the n+ rings on VDD round the logic cells, and the
# space of their NWell to the nBuLay that the DRC derives from a large
# well of another net (NBL.d)
set tap_width  300
set buried_gap 2200

# Spaces in nm on Activ, GatPoly, Metal1 to Metal4 and NWell.  The NWell
# space is that of one net (NW.b), which holds once VDD joins the wells;
# the 1.8 um of unjoined wells (NW.b1) would take the box past 1500 um2.
set spaces {1 0 210  5 0 180  8 0 180  10 0 210  30 0 210  50 0 210  31 0 620}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

# Every cell is read from its built GDS.  A cell not built yet stands as
# an empty outline of the size above, and the build says so.
proc read_cells {} {
    global instances outlines reach_root cells
    set cells [dict create]
    foreach {name cell orientation devices} $instances {
        if {[dict exists $cells $cell]} continue
        set path [file join $reach_root build gds $cell.gds]
        if {[file exists $path]} {
            set data [reach::gds_cell $path $cell]
            dict set data real 1
        } else {
            lassign [dict get $outlines $cell] width height
            set data [dict create name $cell box [list 0 0 [reach::nm $width] [reach::nm $height]] \
                shapes {} labels {} real 0]
        }
        dict set cells $cell $data
    }
}

proc snap {value} {
    return [expr {5 * round($value / 5.0)}]
}

proc orientation {name} {
    foreach {instance cell orientation devices} $::instances {
        if {$instance eq $name} {
            return [list $cell $orientation $devices]
        }
    }
    error "comparator: no instance $name"
}

proc turned {name} {
    lassign [orientation $name] cell orientation
    lassign [reach::turn_box $orientation [dict get $::cells $cell box]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Logic cells abut on their rails, which span the cell, so the implant
# that overhangs the rails overlaps the next cell.  Returns the left
# overhang and the width between the rail ends.
proc rails {name} {
    lassign [orientation $name] cell orientation
    set data [dict get $::cells $cell]
    set box [reach::turn_box $orientation [dict get $data box]]
    set metal {}
    foreach shape [dict get $data shapes] {
        if {[lrange $shape 0 1] eq {8 0}} {
            lappend metal [lrange $shape 2 5]
        }
    }
    if {![llength $metal]} {
        return [list 0 [lindex [turned $name] 0]]
    }
    lassign [reach::turn_box $orientation [reach::box_union $metal]] x1 - x2
    return [list [expr {$x1 - [lindex $box 0]}] [expr {$x2 - $x1}]]
}

#------------------------------------------------------------------------------
# Well rings
#------------------------------------------------------------------------------

# Every logic row and lone logic cell gets its own n+ ring on VDD.  Its
# NWell covers the ring and the PMOS half only, so the NMOS stay in the
# substrate.  Returns the margins {left bottom right top} that the ring's
# NWell adds round an instance's turned box.
proc halo {name} {
    lassign [orientation $name] cell orientation
    set data [dict get $::cells $cell]
    if {![dict get $data real]} {
        error "comparator: $name needs its well ring, but $cell is not built"
    }
    set arranged [reach::arrange $data $orientation 0 0]
    lassign [dict get $arranged box] x1 y1 x2 y2
    lassign [dict get [reach::ring_frame [dict get $arranged shapes] $::tap_width] outline] X1 Y1 X2 Y2
    return [list [expr {$x1 - $X1}] [expr {$y1 - $Y1}] [expr {$X2 - $x2}] [expr {$Y2 - $y2}]]
}

# Ring round placed instances, kept by the name of the first
proc ring {names} {
    set shapes {}
    foreach name $names {
        if {![dict get $::placed $name real]} {
            error "comparator: $name needs its well ring, but it is an empty outline"
        }
        lappend shapes {*}[dict get $::placed $name shapes]
    }
    set frame [reach::ring_frame $shapes $::tap_width]
    dict set frame members $names
    dict set ::rings ring_[lindex $names 0] $frame
}

#------------------------------------------------------------------------------
# Placement steps
#------------------------------------------------------------------------------

# Instance with the lower left of its turned box at x y
proc put {name x y} {
    global cells placed reach_root
    lassign [orientation $name] cell orientation devices
    set arranged [reach::arrange [dict get $cells $cell] $orientation [snap $x] [snap $y]]
    dict set arranged cell $cell
    dict set arranged ports [reach::port_nets [file join $reach_root spice $cell.spice] $cell \
        [file join $reach_root spice comparator.spice] $name $devices]
    dict set placed $name $arranged
    return [dict get $arranged box]
}

proc on_axis {name bottom} {
    lassign [turned $name] width height
    return [put $name [expr {$::axis - $width / 2.0}] $bottom]
}

# Instances abutted on their rails, centred on the axis
proc row {names bottom} {
    set total 0
    foreach name $names {
        incr total [lindex [rails $name] 1]
    }
    set x [expr {$::axis - $total / 2.0}]
    set last ""
    foreach name $names {
        lassign [rails $name] overhang width
        put $name [expr {$x - $overhang}] $bottom
        set x [expr {$x + $width}]
        if {$last ne ""} {
            lappend ::abutting [list $last $name]
        }
        set last $name
    }
}

proc obstacles {} {
    set result {}
    dict for {name data} $::placed {
        if {$name ne "Xcaps"} { lappend result [dict get $data box] }
    }
    dict for {name frame} $::rings {
        lappend result [dict get $frame outline]
    }
    foreach box [buried] {
        lappend result [reach::grow_nm $box [expr {$::buried_gap - $::well_gap}]]
    }
    return $result
}

# nBuLay under the large wells of the placed cells
proc buried {} {
    set result {}
    dict for {name data} $::placed {
        lappend result {*}[reach::buried_layer [dict get $data shapes]]
    }
    return $result
}

# Offset of a port label from the centre of an instance's turned box
proc anchor {name port} {
    lassign [orientation $name] cell orientation
    set data [dict get $::cells $cell]
    set label [lsearch -inline -index 0 [dict get $data labels] $port]
    if {$label eq ""} {
        return {0 0}
    }
    lassign [reach::turn $orientation [lindex $label 3] [lindex $label 4]] x y
    lassign [reach::turn_box $orientation [dict get $data box]] x1 y1 x2 y2
    return [list [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]]
}

# Instances moved together to the nearest free spot from the given
# centres, a sign of -1 mirroring the move.  Each point given must stay
# inside its instance.
proc settle {names signs centres region {points {}}} {
    global well_gap keep
    set boxes {}
    foreach name $names centre $centres {
        lassign [turned $name] width height
        lassign $centre x y
        lappend boxes [list [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]] \
            [snap [expr {$x + $width / 2.0}]] [snap [expr {$y + $height / 2.0}]]]
    }
    set halos [lmap name $names {halo $name}]
    set move [reach::free_spot $boxes $signs [obstacles] $region $well_gap 100 14000 $points $keep $halos]
    if {$move eq ""} {
        error "comparator: no free spot for $names"
    }
    lassign $move dx dy
    foreach name $names box $boxes sign $signs {
        put $name [expr {[lindex $box 0] + $sign * $dx}] [expr {[lindex $box 1] + $dy}]
    }
}

# Trim group that holds the via point of its plate net.  The search
# starts with the PS port level with the point, or with the cell as low
# (top) or as high (bottom) as the point allows.
proc hold {name net region {start level}} {
    global keep
    lassign [dict get $::via_points $net] x y
    lassign [anchor $name PS] dx dy
    set height [lindex [turned $name] 1]
    switch $start {
        level  { set centre [expr {$y - $dy}] }
        top    { set centre [expr {$y + $keep - $height / 2.0}] }
        bottom { set centre [expr {$y - $keep + $height / 2.0}] }
    }
    settle $name 1 [list [list $x $centre]] $region [list [list $x $y]]
    ring $name
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

proc floorplan {} {
    global placed abutting rings axis via_points gap well_gap keep margin
    set placed [dict create]
    set abutting {}
    set rings [dict create]

    # The array sets the frame, with the plate nets of P on the right and
    # of Q on the left, and the axis through its centre.
    lassign [put Xcaps 0 0] ax1 ay1 ax2 ay2
    set axis [expr {($ax1 + $ax2) / 2.0}]

    set via_points [dict create]
    foreach label [dict get $placed Xcaps labels] {
        lassign $label text layer datatype x y
        if {[regexp {^[PQ]S\d$} $text]} {
            dict set via_points $text [list $x $y]
        }
    }
    foreach net {PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3} {
        if {![dict exists $via_points $net]} {
            error "comparator: mim_trim has no label $net"
        }
    }

    # Core stack from the input edge up.  The input pair reaches below the
    # array far enough for the lowest trim group to clear it with its ring
    # and still hold its via point, with 0.2 um to spare for the search step.
    set lowest [lrange [lsort -real -stride 2 -index {1 1} $via_points] 0 1]
    set lowest_name X[string index [lindex $lowest 0] 0][string index [lindex $lowest 0] end]
    set bottom [expr {min($ay1, [lindex $lowest 1 1] - $keep - [lindex [halo $lowest_name] 1] \
        - $well_gap - 200 - [lindex [turned Xpair] 1])}]
    lassign [on_axis Xpair $bottom] - - - top
    lassign [on_axis XT [expr {$top + $gap}]] - - - top
    lassign [on_axis XPAB [expr {$top + $gap}]] - - - top
    lassign [on_axis Xlatch [expr {$top + $gap}]] - - - top

    # The reset switches end the row of the XA and XB inverters, mirrored
    # about the axis, because the side columns have no room for their rings.
    row {XRQ XRB XIB XC5 XIA XRA XRP} [expr {$top + $gap + [lindex [halo XIB] 1]}]
    ring {XRQ XRB XIB XC5 XIA XRA XRP}

    # Logic along the edge away from the inputs, with its ring inside the
    # array's edge
    row {XLB XC1 XC3 XLA} [expr {$ay2 - $margin - [lindex [halo XC1] 3] - [lindex [turned XC1] 1]}]
    ring {XLB XC1 XC3 XLA}

    # Placement regions inside the array's edge, with P to the right of the
    # axis and Q to the left
    set region [list [expr {$ax1 + $margin}] $bottom [expr {$ax2 - $margin}] [expr {$ay2 - $margin}]]
    set side(P) [lreplace $region 0 0 [snap $axis]]
    set side(Q) [lreplace $region 2 2 [snap $axis]]

    # Trim groups stacked up each side, each as low or as high as its via
    # point allows, so that the group 0 cell, whose via point lies inside
    # the core, finds a gap in the stack nearest that point.
    hold XP1 PS1 $side(P) top
    hold XP2 PS2 $side(P) bottom
    settle_near XP0 PS0 $side(P)
    hold XP3 PS3 $side(P)

    hold XQ3 QS3 $side(Q) top
    hold XQ2 QS2 $side(Q) top
    hold XQ1 QS1 $side(Q) bottom
    settle_near XQ0 QS0 $side(Q)
}

# Trim group at the nearest free spot to the via point of its plate net
proc settle_near {name net region} {
    lassign [dict get $::via_points $net] x y
    lassign [anchor $name PS] dx dy
    settle $name 1 [list [list [expr {$x - $dx}] [expr {$y - $dy}]]] $region
    ring $name
}

#------------------------------------------------------------------------------
# Metal4 plane
#------------------------------------------------------------------------------

# The plane lies under the fixed and dummy units, whose bottom plates are
# on VSS, and keeps 0.3 um clear of every other unit and Metal5 shape.
# Magic's rules keep Via4 0.81 um from a MIM (MIM.i), so the plane takes
# VSS only where the VSS Metal5 runs between units, one via every 2 um.
proc shield_plane {} {
    global placed plane plane_vias
    set array [dict get $placed Xcaps]
    set vss [reach::net_shapes $array VSS 67 67]
    lassign [reach::units_on $array $vss] shielded bare
    set keep $bare
    set units {}
    foreach shape [dict get $array shapes] {
        set box [lrange $shape 2 5]
        if {[lrange $shape 0 1] eq {67 0} && $box ni $vss} {
            lappend keep $box
        }
        if {[lrange $shape 0 1] eq {36 0}} {
            lappend units $box
        }
    }

    # Units over the input pair are left bare, so that none of its buses
    # runs under the plane.
    set pair [reach::grow_nm [dict get $placed Xpair box] 600]
    set shielded [lmap unit $shielded {
        if {[reach::box_gap $unit $pair] < 0} continue
        set unit
    }]
    set plane [reach::plane $shielded $keep 600 1500 300]
    set plane_vias [reach::via_sites $vss $plane $units 100 850 2000]
    if {![llength $plane_vias]} {
        error "comparator: no Via4 site joins the Metal4 plane to VSS"
    }
}

#------------------------------------------------------------------------------
# Placement checks
#------------------------------------------------------------------------------

# Cells that abut in a row share their rails, taps and well by design,
# and a well ring meets the rails and well of the cells inside it.
proc abut {a b} {
    foreach {ring cell} [list $a $b $b $a] {
        if {[dict exists $::rings $ring] && $cell in [dict get $::rings $ring members]} {
            return 1
        }
    }
    expr {[list $a $b] in $::abutting || [list $b $a] in $::abutting}
}

# A ring stands in the checks as its tap box and its NWell outline.  The
# cells outside it keep their spaces to those boxes.
proc check_placement {} {
    global placed plane spaces problems rings tap_width buried_gap
    set problems {}
    set checked $placed
    dict set checked plane [dict create box [reach::box_union $plane] \
        shapes [lmap box $plane {concat 50 0 $box}]]
    dict for {name frame} $rings {
        set tap [reach::grow_nm [dict get $frame inner] $tap_width]
        set outline [dict get $frame outline]
        dict set checked $name [dict create box $outline \
            shapes [list [concat 1 0 $tap] [concat 8 0 $tap] [concat 31 0 $outline]]]
    }
    foreach clash [reach::clashes $checked $spaces] {
        lassign $clash a b layer datatype worst
        if {[abut $a $b]} continue
        lappend problems "$a and $b: layer $layer/$datatype at [reach::um $worst] um"
    }
    foreach box [buried] {
        dict for {name frame} $rings {
            set space [reach::box_gap $box [dict get $frame outline]]
            if {$space < $buried_gap} {
                lappend problems "$name: NWell [reach::um $space] um from the nBuLay at [lmap v $box {reach::um $v}]"
            }
        }
    }
    set names [concat [lsearch -all -inline -not [dict keys $placed] Xcaps] [dict keys $rings]]
    foreach a $names {
        foreach b [lrange $names [expr {[lsearch $names $a] + 1}] end] {
            if {[abut $a $b]} continue
            set space [reach::box_gap [dict get $checked $a box] [dict get $checked $b box]]
            if {$space < 0} {
                lappend problems "$a and $b: boxes overlap by [reach::um [expr {-$space}]] um"
            }
        }
    }
}

#------------------------------------------------------------------------------
# Outer ring and ports
#------------------------------------------------------------------------------

# Pin 0.4 um square on Metal2 over the ring, at the edge where its port
# will enter
proc edge_pin {side along} {
    global outer
    lassign $outer bx1 by1 bx2 by2
    set half 200
    set along [snap $along]
    switch $side {
        bottom { return [list [expr {$along - $half}] $by1 [expr {$along + $half}] [expr {$by1 + 400}]] }
        top    { return [list [expr {$along - $half}] [expr {$by2 - 400}] [expr {$along + $half}] $by2] }
        left   { return [list $bx1 [expr {$along - $half}] [expr {$bx1 + 400}] [expr {$along + $half}]] }
        right  { return [list [expr {$bx2 - 400}] [expr {$along - $half}] $bx2 [expr {$along + $half}]] }
    }
}

proc centre {name axis} {
    lassign [dict get $::placed $name box] x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# The inputs enter the input edge at equal distances from the axis, the
# clock and outputs the logic edge, and the trim codes the side of their
# node.
proc ports {} {
    global placed rings margin ring_width inner outer pins axis ends
    set names [lsearch -all -inline -not [dict keys $placed] Xcaps]
    set inner [reach::box_union [concat [list [dict get $placed Xcaps box]] \
        [lmap name $names {reach::grow_nm [dict get $placed $name box] $margin}] \
        [lmap {name frame} $rings {reach::grow_nm [dict get $frame outline] $margin}]]]
    set outer [reach::grow_nm $inner $ring_width]

    # The input routes meet their gate buses at the ends on the INP side,
    # and the pins lie apart by the height between the buses, so INP and
    # INN run equal lengths on Metal2 and Metal3.
    set ends [input_ends]
    set edge [expr {[lindex $outer 1] + 200}]
    set offset [reach::balanced_offset [dict get $ends INP] [dict get $ends INN] $edge $axis \
        400 [expr {[lindex [dict get $ends INP] 0] - $axis}]]
    if {$offset eq ""} {
        error "comparator: no pin spacing gives INP and INN routes of equal length"
    }
    set pins [list \
        INP  [edge_pin bottom [expr {$axis + $offset}]] \
        INN  [edge_pin bottom [expr {$axis - $offset}]] \
        CLK  [edge_pin top [expr {[centre XC1 x] + [lindex [anchor XC1 A] 0]}]] \
        OUT  [edge_pin top [centre XLA x]] \
        OUTB [edge_pin top [centre XLB x]] \
        VDD  [edge_pin top [expr {$axis + 4000}]]]
    foreach bit {0 1 2 3} {
        lappend pins TRIMP\[$bit\] [edge_pin right [centre XP$bit y]]
        lappend pins TRIMQ\[$bit\] [edge_pin left [centre XQ$bit y]]
    }
}

#------------------------------------------------------------------------------
# Wiring
#------------------------------------------------------------------------------

# Nets that their cells join inside
set internal {LA LB PF0 PF1 PF2 PF3 QF0 QF1 QF2 QF3}

# Routing order: the matched nodes first, their mirror images next to
# them, the supplies last
set order {
    XA XB P Q INP INN T CLKB CLKI CLKN XAN XBN OUT OUTB CLK
    PS0 QS0 PS1 QS1 PS2 QS2 PS3 QS3
    TRIMP[0] TRIMQ[0] TRIMP[1] TRIMQ[1] TRIMP[2] TRIMQ[2] TRIMP[3] TRIMQ[3]
    VSS VDD
}

# Nets routed as the mirror image of the net before them, as far as the
# mirror image is free
set mirrors {XB XA Q P INN INP XBN XAN OUTB OUT}

# Router layers of the GDS layers in the cells
set routed_layers {8 1 10 2 30 3 19 v1 29 v2}

# Stacks in nm from the plate layers down to Metal3: the site, the Metal5
# box that joins it to the plate, and the net
set via_half    100
set stack_pad   200
set mim_clear   920

# Length in nm of the end of a drain bus of the input pair that P or Q
# may meet
set bus_end     500

# Nets taken up and routed again, at most
set rip_limit   40

# A stack from a Metal5 point down to a Metal3 landing, each level with a
# 0.4 um pad for the metal area (M4.d, M3.d)
proc stack {net x y {metal5 {}}} {
    global stacks stack_pad
    set pad [list [expr {$x - $stack_pad}] [expr {$y - $stack_pad}] [expr {$x + $stack_pad}] [expr {$y + $stack_pad}]]
    if {$metal5 ne ""} { lappend stacks $net metal5 $metal5 }
    lappend stacks $net metal5 $pad $net via4 [list $x $y] $net metal4 $pad \
        $net via3 [list $x $y] $net metal3 $pad
    return $pad
}

# The plate nets leave their plates at the outer side, where a Via4
# keeps its space to every MIM (MIM.i), at the height of the sub-plate
# nearest the trim cell's PS port.  P and Q come down at the outer via
# sites of the array's middle row, mirror images of each other, clear of
# the core between them.
proc plate_stacks {} {
    global placed stacks mim_clear plate_reach
    set stacks {}
    set array [dict get $placed Xcaps]
    set landings [dict create]
    foreach net {P Q} {
        set sites {}
        foreach shape [dict get $array shapes] {
            if {[lrange $shape 0 1] ne {125 0}} continue
            lassign [lrange $shape 2 5] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
            foreach box [reach::net_shapes $array $net 126 126] {
                if {[reach::inside $box $x $y]} { lappend sites [list $x $y] }
            }
        }
        set best ""
        foreach site $sites {
            lassign $site x y
            set score [expr {abs($y - [centre Xcaps y]) * 10 - abs($x - $::axis)}]
            if {$best eq "" || $score < [lindex $best 0]} { set best [list $score $x $y] }
        }
        if {$best eq ""} {
            error "comparator: the array has no TopVia1 site on $net"
        }
        dict set landings $net [stack $net [lindex $best 1] [lindex $best 2]]
    }

    lassign [dict get $array box] ax1 - ax2
    foreach side {P Q} {
        foreach group {0 1 2 3} {
            set net ${side}S$group
            set port [lsearch -inline -index 0 [dict get $placed X$side$group labels] PS]
            set py [lindex $port 4]
            set plates [reach::net_shapes $array $net 67 67]
            set units [lindex [reach::units_on $array $plates] 0]
            if {$group == 0} {
                # The LSB plate stands alone inside the array and leaves
                # towards the logic edge (Q) or the input edge (P).
                lassign [lindex $plates 0] x1 y1 x2 y2
                lassign [lindex $units 0] - uy1 - uy2
                set x [expr {($x1 + $x2) / 2}]
                if {$side eq "P"} {
                    set y [expr {$uy1 - $mim_clear}]
                    set joint [list [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] $y1]
                } else {
                    set y [expr {$uy2 + $mim_clear}]
                    set joint [list [expr {$x - 200}] $y2 [expr {$x + 200}] [expr {$y + 200}]]
                }
            } else {
                set best ""
                foreach box $plates {
                    lassign $box x1 y1 x2 y2
                    set edge [expr {$side eq "P" ? $x2 : $x1}]
                    set outer [expr {$side eq "P" ? $x2 >= [lindex [reach::box_union $plates] 2] : $x1 <= [lindex [reach::box_union $plates] 0]}]
                    if {!$outer} continue
                    set cy [expr {($y1 + $y2) / 2}]
                    if {$best eq "" || abs($cy - $py) < abs([lindex $best 1] - $py)} {
                        set best [list $edge $cy $y1 $y2]
                    }
                }

                # Off the row of the trim cell's ports, so that the P or Q
                # wire between the cell's PS and NODE ports can pass
                lassign $best edge y y1 y2
                if {abs($y - $py) < 800} {
                    set y [expr {abs($y1 + 300 - $py) > abs($y2 - 300 - $py) ? $y1 + 300 : $y2 - 300}]
                }
                set unit_edge [expr {$side eq "P" ? [lindex [reach::box_union $units] 2] : [lindex [reach::box_union $units] 0]}]
                set sign [expr {$side eq "P" ? 1 : -1}]
                set x [expr {$unit_edge + $sign * $mim_clear}]
                set joint [list [expr {min($edge - $sign * 100, $x + $sign * 200)}] [expr {$y - 200}] \
                    [expr {max($edge - $sign * 100, $x + $sign * 200)}] [expr {$y + 200}]]
            }
            dict set landings $net [stack $net $x $y $joint]
        }
    }

    # VSS from the outer ring up to the Metal4 plane at the side columns,
    # clear of the trim pins
    lassign $::outer ox1 - ox2
    set ring [expr {$::ring_width / 2}]
    foreach column [list [expr {$ox1 + $ring}] [expr {$ox2 - $ring}]] {
        set heights {}
        foreach box $::plane {
            lassign $box x1 y1 x2 y2
            if {$y2 - $y1 >= 2000 && ($x1 <= [lindex $::inner 0] || $x2 >= [lindex $::inner 2])
                    && abs(($x1 + $x2) / 2 - $column) < 3000} {
                lappend heights [expr {($y1 + $y2) / 2}]
            }
        }
        foreach y [lsort -integer -unique $heights] {
            set clash 0
            foreach {name pin} $::pins {
                lassign $pin x1 y1 x2 y2
                if {abs(($x1 + $x2) / 2 - $column) < 1000 && abs(($y1 + $y2) / 2 - $y) < 1500} { set clash 1 }
            }
            if {$clash} continue
            set pad [list [expr {$column - $::stack_pad}] [expr {$y - $::stack_pad}] \
                [expr {$column + $::stack_pad}] [expr {$y + $::stack_pad}]]
            if {$column < $::axis} {
                set plane [list [expr {$column - 200}] [expr {$y - 300}] 1200 [expr {$y + 300}]]
            } else {
                set plane [list 27020 [expr {$y - 300}] [expr {$column + 200}] [expr {$y + 300}]]
            }
            lappend stacks VSS via1 [list $column $y] VSS metal2 $pad VSS via2 [list $column $y] \
                VSS metal3 $pad VSS via3 [list $column $y] VSS metal4 $plane
        }
    }
    return $landings
}

# Terminals of every routed net as lists of {layer box}, each list one
# piece of metal, and the static obstacles with their nets
proc terminals_of_nets {landings} {
    global placed rings tap_width inner ring_width pins routed_layers internal
    set pieces [dict create]
    set owned [dict create]
    dict for {name data} $placed {
        if {$name eq "Xcaps"} continue
        set ports [dict get $data ports]
        foreach label [dict get $data labels] {
            lassign $label text layer datatype
            if {![dict exists $ports $text] || $layer ni {8 10 30}} continue
            set net [dict get $ports $text]
            set boxes [reach::net_shapes $data $text $layer $layer]
            foreach box $boxes {
                dict set owned [list $name $layer $box] $net
            }

            # P and Q meet the input pair's drain buses at their outer
            # ends only, mirror images of each other, so that neither
            # crosses the other buses of the pair.
            if {$name eq "Xpair" && $net in {P Q}} {
                lassign [lindex $boxes 0] x1 y1 x2 y2
                if {$net eq "P"} {
                    set boxes [list [list [expr {$x2 - $::bus_end}] $y1 $x2 $y2]]
                } else {
                    set boxes [list [list $x1 $y1 [expr {$x1 + $::bus_end}] $y2]]
                }
            }
            foreach box $boxes {
                dict lappend pieces $net [list [dict get $routed_layers $layer] $box]
            }
        }
    }
    dict for {name frame} $rings {
        foreach box [ring_sides [dict get $frame inner] $tap_width] {
            dict lappend pieces VDD [list 1 $box]
        }
    }
    foreach box [ring_sides $inner $ring_width] {
        dict lappend pieces VSS [list 1 $box]
    }
    foreach {net box} $pins {
        dict lappend pieces $net [list 2 $box]
    }
    dict for {net box} $landings {
        dict lappend pieces $net [list 3 $box]
    }

    set obstacles {}
    dict for {name data} $placed {
        if {$name eq "Xcaps"} continue
        foreach shape [dict get $data shapes] {
            lassign $shape layer datatype
            if {$datatype != 0 || ![dict exists $routed_layers $layer]} continue
            set box [lrange $shape 2 5]
            set key [list $name $layer $box]
            set net [expr {[dict exists $owned $key] ? [dict get $owned $key] : ""}]
            lappend obstacles [dict get $routed_layers $layer] $box $net
        }
    }
    dict for {net shapes} $pieces {
        foreach shape $shapes {
            lassign $shape layer box
            if {$layer != 2 && $layer != 3 && !($layer == 1)} continue
            lappend obstacles $layer $box $net
        }
    }
    foreach {net layer box} $::stacks {
        set code [dict get {metal2 2 metal3 3 via1 v1 via2 v2 metal4 - via3 - via4 - metal5 -} $layer]
        if {$code eq "-"} continue
        if {[string match via* $layer]} {
            lassign $box x y
            set box [list [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]
        }
        lappend obstacles $code $box $net
    }

    # Pieces of a net that touch on one layer are one terminal.
    set terminals [dict create]
    dict for {net shapes} $pieces {
        if {$net in $internal} continue
        set groups {}
        foreach shape $shapes {
            set joined {}
            set rest {}
            foreach group $groups {
                set hit 0
                foreach member $group {
                    if {[lindex $member 0] == [lindex $shape 0]
                            && [reach::box_gap [lindex $member 1] [lindex $shape 1]] <= 0} {
                        set hit 1
                        break
                    }
                }
                if {$hit} { lappend joined {*}$group } else { lappend rest $group }
            }
            set groups [concat $rest [list [concat $joined [list $shape]]]]
        }
        dict set terminals $net [lmap group $groups {concat {*}$group}]
    }
    return [list $terminals $obstacles]
}

proc ring_sides {inner width} {
    lassign $inner x1 y1 x2 y2
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    return [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]]
}

# Every net of the schematic but the internal ones is routed, in order.
proc wiring {} {
    global placed order outer axis wires array_keepout
    set landings [plate_stacks]
    lassign [terminals_of_nets $landings] terminals obstacles

    set nets [lsort [dict keys $terminals]]
    foreach net $nets {
        if {$net ni $order} { error "comparator: net $net has no place in the routing order" }
    }
    foreach net $order {
        if {$net ni $nets} { error "comparator: no terminal of $net is placed" }
    }

    # Lines through every small terminal, mirrored about the axis
    set forced_x {}
    set forced_y {}
    dict for {net list} $terminals {
        foreach terminal $list {
            foreach {layer box} $terminal {
                lassign $box x1 y1 x2 y2
                if {$x2 - $x1 <= 600} {
                    set x [expr {($x1 + $x2) / 2}]
                    lappend forced_x [snap $x] [snap [expr {2 * $axis - $x}]]
                }
                if {$y2 - $y1 <= 600} {
                    lappend forced_y [snap [expr {($y1 + $y2) / 2}]]
                }
            }
        }
    }
    # and through the middle of each gap between the Metal2 risers of a
    # cell that a wire can pass
    dict for {name data} $placed {
        if {$name eq "Xcaps"} continue
        set risers [lsort -integer -index 2 [lmap shape [dict get $data shapes] {
            if {[lrange $shape 0 1] ne {10 0}} continue
            set shape
        }]]
        foreach a $risers {
            lassign $a - - ax1 ay1 ax2 ay2
            set next ""
            foreach b $risers {
                lassign $b - - bx1 by1 bx2 by2
                if {$bx1 < $ax2 || $by1 > $ay2 || $by2 < $ay1} continue
                if {$next eq "" || $bx1 < $next} { set next $bx1 }
            }
            if {$next ne "" && $next - $ax2 >= 620} {
                set x [expr {($ax2 + $next) / 2}]
                lappend forced_x [snap $x] [snap [expr {2 * $axis - $x}]]
            }
        }
    }
    reach::route::grid $outer [list [snap $axis] 0] $forced_x $forced_y
    foreach {layer box net} $obstacles {
        reach::route::obstacle $layer $box $net
    }

    # No block-level signal under a switched plate on Metal3.
    set array [dict get $placed Xcaps]
    set vss [reach::net_shapes $array VSS 67 67]
    lassign [reach::units_on $array $vss] - switched
    foreach unit $switched {
        reach::route::keepout [reach::grow_nm $unit 300] {P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3}
    }

    foreach net $order {
        reach::route::reserve $net [dict get $terminals $net]
    }
    # A net that finds no way is routed again after the nets whose wires
    # close it in are taken up, and those follow it.
    set wires [dict create]
    set queue $order
    set tries 0
    while {[llength $queue]} {
        set queue [lassign $queue net]
        set hints {}
        if {[dict exists $::mirrors $net] && [dict exists $wires [dict get $::mirrors $net]]} {
            set hints $reach::route::paths([dict get $::mirrors $net])
        }
        set partner ""
        dict for {copy original} $::mirrors {
            if {$original eq $net && ![dict exists $wires $copy]} { set partner $copy }
        }
        if {![catch {reach::route::net $net [dict get $terminals $net] $hints $partner} drawing]} {
            dict set wires $net $drawing
            continue
        }
        if {[incr tries] > $::rip_limit} {
            error "comparator: $drawing"
        }
        set culprits {}
        foreach place $reach::route::unjoined {
            foreach owner [reach::route::blockers {*}$place 1200] {
                if {$owner ne $net && [dict exists $wires $owner] && $owner ni $culprits} {
                    lappend culprits $owner
                }
            }
        }
        if {![llength $culprits]} {
            error "comparator: $drawing"
        }
        puts "comparator: $net is closed in by [join $culprits {, }], which are routed again after it"
        foreach owner $culprits {
            reach::route::unroute $owner
            dict unset wires $owner
        }
        set queue [concat [list $net] $culprits $queue]
    }
}

#------------------------------------------------------------------------------
# Terminals of the tracked nets
#------------------------------------------------------------------------------

# Ends of the input pair's Metal3 gate buses on the right, by net
proc input_ends {} {
    set pair [dict get $::placed Xpair]
    set result [dict create]
    dict for {port net} [dict get $pair ports] {
        if {$net ni {INP INN}} continue
        lassign [reach::box_union [reach::net_shapes $pair $port 30 30]] x1 y1 x2 y2
        dict set result $net [list $x2 [expr {($y1 + $y2) / 2.0}]]
    }
    foreach net {INP INN} {
        if {![dict exists $result $net]} {
            error "comparator: the input pair has no Metal3 gate bus on $net"
        }
    }
    return $result
}

proc terminals {} {
    global placed tracked metals pins
    set result {}
    dict for {name data} $placed {
        set ports [dict get $data ports]
        if {![dict get $data real]} {
            dict for {port net} $ports {
                if {$net in $tracked} {
                    lappend result [list $net outline [centre $name x] [centre $name y]]
                }
            }
            continue
        }
        foreach label [dict get $data labels] {
            lassign $label text layer datatype x y
            if {![dict exists $ports $text] || ![dict exists $metals $layer]} continue
            set net [dict get $ports $text]
            if {$name eq "Xpair" && $net in {INP INN}} continue
            if {$net in $tracked} {
                lappend result [list $net [dict get $metals $layer] $x $y]
            }
        }
    }
    foreach net {INP INN} {
        lappend result [list $net Metal3 {*}[dict get $::ends $net]]
    }
    foreach net {INP INN} {
        lassign [dict get $pins $net] x1 y1 x2 y2
        lappend result [list $net Metal2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return [lsort -index 0 $result]
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc draw {} {
    global cells placed plane plane_vias inner ring_width pins reach_root rings tap_width

    # The placed cells are copied exactly as built.
    gds readonly true
    dict for {cell data} $cells {
        if {[dict get $data real]} {
            gds read [file join $reach_root build gds $cell.gds]
        } else {
            load ${cell}_outline -silent
            reach::draw comment {*}[dict get $data box]
            property FIXED_BBOX [lmap v [dict get $data box] {reach::um $v}]
        }
    }

    load comparator -silent
    dict for {name data} $placed {
        set cell [dict get $data cell]
        if {![dict get $cells $cell real]} {
            set cell ${cell}_outline
        }
        box values 0 0 0 0
        set use [getcell $cell child 0 0 parent {*}[lmap v [dict get $data origin] {reach::um $v}] \
            [dict get $data orientation]]
        select cell $use
        identify $name
        select clear
    }

    # Well rings, each with its NWell taken out over the NMOS half
    dict for {name frame} $rings {
        set ring [reach::guard_ring type ntap inner [lmap v [dict get $frame inner] {reach::um $v}] \
            width [reach::um $tap_width]]
        if {[lmap v [dict get $ring outline] {reach::nm $v}] ne [dict get $frame outline]} {
            error "comparator: $name is drawn at [dict get $ring outline], not where it was placed"
        }
        reach::at {*}[dict get $frame hole]
        erase nwell
        lassign [lindex [dict get $ring metal] 1] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label VDD c $layer
    }

    foreach box $plane {
        reach::draw metal4 {*}$box
    }
    foreach site $plane_vias {
        reach::via via4 {*}$site
    }

    set ring [reach::guard_ring type ptap inner [lmap v $inner {reach::um $v}] \
        width [reach::um $ring_width]]
    reach::label_shape VSS [lindex [dict get $ring metal] 0]
    foreach {net box} $pins {
        reach::draw metal2 {*}$box
        reach::pin $net metal2 {*}$box
    }

    foreach {net layer box} $::stacks {
        if {[string match via* $layer]} {
            reach::via $layer {*}$box
        } else {
            reach::draw $layer {*}$box
        }
    }
    dict for {net drawing} $::wires {
        foreach {layer box} $drawing {
            reach::draw [dict get {1 metal1 2 metal2 3 metal3 v1 via1 v2 via2} $layer] {*}$box
        }
    }

    select top cell
    gds write [reach::output comparator]
}

# Magic's own rules over the whole placed cell, counted by rule
proc drc_report {} {
    load comparator
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set lines [list "Metal4 plane of [llength $::plane] boxes, [llength $::plane_vias] Via4" \
        "Magic DRC [drc list count total] errors"]
    foreach {why boxes} [drc listall why] {
        lappend lines "  [llength $boxes] $why"
    }
    return $lines
}

reach::run {
    global via_points
    read_cells
    floorplan
    shield_plane
    check_placement
    ports
    wiring
    draw

    # Box and area of the cell as written, outer ring and implant included
    set written [reach::gds_cell [reach::output comparator] comparator skip]
    lassign [dict get $written box] x1 y1 x2 y2
    foreach name [dict keys $placed] {
        lassign [dict get $placed $name box] a b c d
        if {$a < $x1 || $b < $y1 || $c > $x2 || $d > $y2} {
            lappend problems "$name lies outside the outer ring"
        }
    }

    file mkdir [file join $reach_root build comparator]
    set handle [open [file join $reach_root build comparator wires.txt] w]
    dict for {net drawing} $wires {
        foreach {layer box} $drawing {
            puts $handle [format "%-9s %-2s %s" $net $layer [join [lmap v $box {reach::um $v}] " "]]
        }
    }
    close $handle
    set handle [open [file join $reach_root build comparator terminals.txt] w]
    foreach terminal [terminals] {
        lassign $terminal net layer x y
        puts $handle [format "%-5s %-9s %8.3f %8.3f" $net $layer [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
    }
    close $handle

    set width [expr {($x2 - $x1) / 1000.0}]
    set height [expr {($y2 - $y1) / 1000.0}]
    puts [format "comparator: box %.3f um by %.3f um, %.1f um2" $width $height [expr {$width * $height}]]
    foreach name [dict keys $placed] {
        if {![dict get $placed $name real]} {
            puts "comparator: $name is an empty outline of [dict get $placed $name cell]"
        }
    }
    foreach group {0 1 2 3} {
        foreach side {P Q} {
            set name X$side$group
            lassign [dict get $via_points ${side}S$group] vx vy
            lassign [dict get $placed $name box] a b c d
            set outside [expr {hypot(max(0, max($a - $vx, $vx - $c)), max(0, max($b - $vy, $vy - $d)))}]
            set port [lsearch -inline -index 0 [dict get $placed $name labels] PS]
            set reach [expr {hypot([lindex $port 3] - $vx, [lindex $port 4] - $vy)}]
            puts [format "comparator: %s is %.2f um from the via point of %sS%d, its PS port %.2f um" \
                $name [expr {$outside / 1000.0}] $side $group [expr {$reach / 1000.0}]]
        }
    }
    foreach problem $problems {
        puts "comparator: clash: $problem"
    }
    foreach line [drc_report] {
        puts "comparator: $line"
    }
}
