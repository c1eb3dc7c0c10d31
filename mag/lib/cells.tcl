#------------------------------------------------------------------------------
# cells.tcl: build steps shared by the primitive cell scripts
#------------------------------------------------------------------------------

set reach_root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {common pair ring mirror mim place logic} {
    source [file join $reach_root mag lib $part.tcl]
}

proc reach::output {cell {folder {build gds}}} {
    global reach_root
    set folder [file join $reach_root {*}$folder]
    file mkdir $folder
    return [file join $folder $cell.gds]
}

proc reach::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc reach::label_shape {name shape} {
    lassign $shape layer x1 y1 x2 y2
    reach::pin $name $layer [reach::nm $x1] [reach::nm $y1] [reach::nm $x2] [reach::nm $y2]
}

# Flatten the drawing into the cell itself and write its GDS.
proc reach::finish {cell draft labels {folder {build gds}}} {
    load $draft
    select top cell
    flatten $cell
    load $cell
    foreach {name shape} $labels {
        reach::label_shape $name $shape
    }
    select top cell
    puts "reach: $cell box [box values]"
    gds write [reach::output $cell $folder]
}

# Guard rings around a MOS row: the bulk ring 0.3 um out (ntap for PMOS,
# ptap for NMOS) and, for PMOS, a ptap ring on VSS 0.4 um outside that.
# Returns the outer outline, the ring labels and the bulk ring.
proc reach::surround {type bulk outline} {
    set kind [expr {$type eq "pmos" ? "ntap" : "ptap"}]
    set ring [reach::guard_ring type $kind inner [reach::grow $outline 0.3]]
    set outline [dict get $ring outline]
    set labels [list $bulk [lindex [dict get $ring metal] 0]]
    if {$type eq "pmos"} {
        set substrate [reach::guard_ring type ptap inner [reach::grow $outline 0.4]]
        set outline [dict get $substrate outline]
        lappend labels VSS [lindex [dict get $substrate metal] 0]
    }
    return [dict create outline $outline labels $labels bulk $ring]
}

#------------------------------------------------------------------------------
# Pair cells
#------------------------------------------------------------------------------

# Sizes and nets come from the cell's schematic: devices XMA* form half a
# and XMB* half b, one device per finger.  Halves on sources of their own
# are drawn with split sources.
proc reach::build_pair {cell pattern dummies drains} {
    global reach_root
    set devices [reach::schematic [file join $reach_root spice $cell.spice] $cell]
    set halves [dict create a {} b {}]
    foreach device $devices {
        if {[regexp -nocase {^xm([ab])\d+$} [dict get $device name] -> half]} {
            dict lappend halves [string tolower $half] $device
        } else {
            error "$cell: device [dict get $device name] is not XMA<n> or XMB<n>"
        }
    }
    set all [concat [dict get $halves a] [dict get $halves b]]
    if {[llength [dict get $halves a]] != [llength [dict get $halves b]] || ![llength $all]} {
        error "$cell: the halves have [llength [dict get $halves a]] and [llength [dict get $halves b]] fingers"
    }
    set first [lindex $all 0]
    set model [dict get $first model]
    if {![regexp {^sg13_lv_(nmos|pmos)$} $model -> type]} {
        error "$cell: model $model is not sg13_lv_nmos or sg13_lv_pmos"
    }
    foreach device $all {
        foreach key {w l} {
            if {abs([dict get $device params $key] - [dict get $first params $key]) > 1e-6} {
                error "$cell: [dict get $device name] differs in $key"
            }
        }
        if {[dict get $device model] ne $model} {
            error "$cell: [dict get $device name] is not a $model"
        }
    }
    set rows [expr {$pattern eq "commoncentroid" ? 2 : 1}]
    set count [llength [dict get $halves a]]
    if {$count % $rows} {
        error "$cell: $count fingers a half do not fill $rows rows"
    }
    lassign [dict get $first nodes] drain_a gate_a source bulk
    lassign [dict get [lindex [dict get $halves b] 0] nodes] drain_b gate_b source_b bulk_b
    foreach half {a b} {
        set nodes [dict get [lindex [dict get $halves $half] 0] nodes]
        foreach device [dict get $halves $half] {
            if {[dict get $device nodes] ne $nodes} {
                error "$cell: [dict get $device name] is not on $nodes"
            }
        }
    }
    if {$bulk_b ne $bulk} {
        error "$cell: the halves have bulk $bulk and $bulk_b"
    }
    set sources [expr {$source_b eq $source ? "common" : "split"}]

    set draft ${cell}_draft
    load $draft -silent
    set pair [reach::pair type $type \
        width  [format %.3f [dict get $first params w]] \
        length [format %.3f [dict get $first params l]] \
        fingers [expr {$count / $rows}] pattern $pattern dummies $dummies drains $drains \
        sources $sources]

    set labels [list $gate_a [lindex [dict get $pair ga] 0] $gate_b [lindex [dict get $pair gb] 0] \
        $drain_a [lindex [dict get $pair da] 0] $drain_b [lindex [dict get $pair db] 0]]
    if {$sources eq "split"} {
        lappend labels $source [lindex [dict get $pair sa] 0] $source_b [lindex [dict get $pair sb] 0]
    } else {
        lappend labels $source [lindex [dict get $pair s] 0]
    }
    set rings [reach::surround $type $bulk [dict get $pair outline]]
    reach::finish $cell $draft [concat $labels [dict get $rings labels]]
}

#------------------------------------------------------------------------------
# Tail cell
#------------------------------------------------------------------------------

# One row of equal PMOS fingers sharing diffusion, sources at both ends.
# Every gate takes its contact above the row and rises to the gate bus,
# each drain strip drops to the drain bus below, and each source strip
# rises to a source bus on both sides.  Returns the outline and the
# shapes of g, d and s in um.
proc reach::tail_row {width length fingers} {
    set device [reach::device pmos $width $length top]
    set pitch  [dict get $device pitch]
    set halfwidth [dict get $device half_width]
    set above  [expr {[lindex [dict get $device polycont] 1] - [dict get $device centre_y]}]
    set height [reach::rule pad_height]
    set wire   [reach::rule wire_half]
    set end    [reach::rule via_end]
    set bus1   [expr {$above + $height + [reach::rule pad_to_bus]}]
    set bus2   [expr {$bus1 + [reach::rule bus_pitch]}]
    lassign [dict get $device polycont] px1 -> px2
    set padhalf [expr {max($end, ($px2 - $px1) / 2 + [reach::rule cont_end])}]

    # fingers and gate risers
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$i * $pitch}]
        lappend gates $x
        reach::place $device $x 0
        reach::draw metal1 [expr {$x - $padhalf}] $above [expr {$x + $padhalf}] [expr {$above + $height}]
        set from [expr {$above + $height / 2}]
        reach::via via1 $x $from
        reach::draw metal2 [expr {$x - $wire}] [expr {$from - $end}] [expr {$x + $wire}] [expr {$bus1 + $end}]
        reach::via via2 $x $bus1
    }

    # strips, source first
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$i * $pitch - $pitch / 2}]
        lappend strips $x
        if {$i % 2} {
            reach::riser $x 0 -$bus1 0
        } else {
            reach::riser $x 0 -$bus2 $bus2
        }
    }
    reach::row_well [list $device] [lindex $gates 0] [lindex $gates end] 0 $halfwidth

    # buses
    set x1 [expr {[lindex $strips 0] - $end}]
    set x2 [expr {[lindex $strips end] + $end}]
    set terminals [dict create g {} d {} s {}]
    foreach {net by} [list g $bus1 d -$bus1 s $bus2 s -$bus2] {
        set shape [list metal3 $x1 [expr {$by - $wire}] $x2 [expr {$by + $wire}]]
        reach::draw {*}$shape
        dict lappend terminals $net $shape
    }

    set reach [expr {$halfwidth + [reach::rule well_over]}]
    set outline [list [expr {min($x1, [lindex $gates 0] - $reach)}] [expr {-$bus2 - $end}] \
        [expr {max($x2, [lindex $gates end] + $reach)}] [expr {$bus2 + $end}]]
    set result [dict create outline [lmap v $outline {reach::um $v}]]
    set result [dict merge $result [reach::shapes_um $terminals]]
    return $result
}

# The tail is one device XT in the schematic, drawn as fingers of equal
# width, with the source tied to its n+ ring.
proc reach::build_tail {cell fingers} {
    global reach_root
    set who $cell
    set devices [reach::schematic [file join $reach_root spice $cell.spice] $cell]
    if {[llength $devices] != 1 || ![string equal -nocase [dict get [lindex $devices 0] name] XT]} {
        error "$cell: the schematic must hold the one device XT"
    }
    set device [lindex $devices 0]
    if {[dict get $device model] ne "sg13_lv_pmos"} {
        error "$cell: XT is a [dict get $device model], not a sg13_lv_pmos"
    }
    lassign [dict get $device nodes] drain gate source bulk
    if {$source ne $bulk} {
        error "$cell: XT has its source on $source and its bulk on $bulk"
    }
    reach::integer $who fingers $fingers 2 32
    if {$fingers % 2} {
        reach::fail $who "fingers $fingers is odd, which would end the row on a drain"
    }
    foreach key {ng m} {
        if {[dict exists $device params $key] && [dict get $device params $key] != 1} {
            error "$cell: XT has $key=[dict get $device params $key]; give the total width with ng=1 m=1"
        }
    }
    set width  [format %.3f [expr {[dict get $device params w] / $fingers}]]
    set length [format %.3f [dict get $device params l]]
    reach::number $who "finger width" $width 0.3 20.0 "the narrowest finger drawn"
    if {abs($width * $fingers - [dict get $device params w]) > 1e-6} {
        reach::fail $who "width [dict get $device params w] um does not divide into $fingers fingers on the grid"
    }
    reach::number $who length $length 0.13 10.0 "the kit minimum"

    set draft ${cell}_draft
    load $draft -silent
    set row [reach::tail_row $width $length $fingers]
    set ring [reach::guard_ring type ntap inner [reach::grow [dict get $row outline] 0.3]]
    foreach side [lrange [dict get $ring metal] 2 3] {
        lassign $side -> sx1 -> sx2
        foreach bus [dict get $row s] {
            reach::mirror_tie $bus [expr {($sx1 + $sx2) / 2.0}]
        }
    }
    set labels [list $gate [lindex [dict get $row g] 0] $drain [lindex [dict get $row d] 0] \
        $bulk [lindex [dict get $ring metal] 0]]
    reach::finish $cell $draft $labels
}

#------------------------------------------------------------------------------
# Ring cells
#------------------------------------------------------------------------------

proc reach::build_ring {cell type net inner} {
    set draft ${cell}_draft
    load $draft -silent
    set ring [reach::guard_ring type $type inner $inner]
    reach::finish $cell $draft [list $net [lindex [dict get $ring metal] 0]]
}

#------------------------------------------------------------------------------
# Logic cells
#------------------------------------------------------------------------------

# A logic cell is built only while its schematic agrees with the
# comparator's devices, and is drawn as a row of one.
proc reach::build_logic {cell} {
    global reach_root
    set problems [reach::logic_match [file join $reach_root spice $cell.spice] $cell \
        [file join $reach_root spice comparator.spice]]
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
    set ports [reach::subckt_ports [file join $reach_root spice $cell.spice] $cell]
    set draft ${cell}_draft
    load $draft -silent
    set row [reach::logic_row cells [list $cell]]
    set terminals [dict get [lindex [dict get $row cells] 0] ports]
    set labels {}
    foreach port $ports {
        if {![dict exists $terminals $port]} {
            error "$cell: port $port has no metal in the layout"
        }
        lappend labels $port [lindex [dict get $terminals $port] 0]
    }
    reach::finish $cell $draft $labels
}

# Run a build step under Magic and leave with a status that make can see.
proc reach::run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
