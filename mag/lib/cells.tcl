#------------------------------------------------------------------------------
# cells.tcl: build steps shared by the primitive cell scripts
#------------------------------------------------------------------------------

set reach_root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {common pair ring mirror mim} {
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
# and XMB* half b, one device per finger.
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
    lassign [dict get [lindex [dict get $halves b] 0] nodes] drain_b gate_b

    set draft ${cell}_draft
    load $draft -silent
    set pair [reach::pair type $type \
        width  [format %.3f [dict get $first params w]] \
        length [format %.3f [dict get $first params l]] \
        fingers [expr {$count / $rows}] pattern $pattern dummies $dummies drains $drains]

    set labels [list $gate_a [lindex [dict get $pair ga] 0] $gate_b [lindex [dict get $pair gb] 0] \
        $drain_a [lindex [dict get $pair da] 0] $drain_b [lindex [dict get $pair db] 0] \
        $source [lindex [dict get $pair s] 0]]
    set rings [reach::surround $type $bulk [dict get $pair outline]]
    reach::finish $cell $draft [concat $labels [dict get $rings labels]]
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

# Run a build step under Magic and leave with a status that make can see.
proc reach::run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
