#------------------------------------------------------------------------------
# logic_row.tcl: abutting rows of the comparator's logic cells
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

#------------------------------------------------------------------------------
# Returned row
#------------------------------------------------------------------------------

proc close_to {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# Outlines abut from the origin, every cell has every port of its
# schematic, and every shape lies in its cell.
proc row_problem {row entries origin} {
    foreach key {outline height cells} {
        if {![dict exists $row $key]} { return "no $key in the result" }
    }
    set cells [dict get $row cells]
    if {[llength $cells] != [llength $entries]} {
        return "[llength $cells] cells for [llength $entries] entries"
    }
    lassign $origin x y
    set height [dict get $row height]
    foreach cell $cells entry $entries {
        lassign [dict get $cell outline] x1 y1 x2 y2
        if {[dict get $cell cell] ne [lindex $entry 0]} {
            return "cell [dict get $cell cell] stands where [lindex $entry 0] was asked"
        }
        if {![close_to $x1 $x] || ![close_to $y1 $y] || ![close_to [expr {$y2 - $y1}] $height]} {
            return "[dict get $cell cell] has outline {[dict get $cell outline]}, not from $x $y at height $height"
        }
        set path [file join $::root spice [dict get $cell cell].spice]
        foreach port [reach::subckt_ports $path [dict get $cell cell]] {
            if {![dict exists $cell ports $port] || ![llength [dict get $cell ports $port]]} {
                return "[dict get $cell cell] has no metal for $port"
            }
        }
        dict for {net shapes} [dict get $cell ports] {
            foreach shape $shapes {
                set problem [shape_problem $net $shape [dict get $cell outline]]
                if {$problem ne ""} { return "[dict get $cell cell]: $problem" }
            }
        }
        set x $x2
    }
    set expected [list [lindex $origin 0] [lindex $origin 1] $x [expr {[lindex $origin 1] + $height}]]
    foreach a [dict get $row outline] b $expected {
        if {![close_to $a $b]} { return "row outline {[dict get $row outline]}, not {$expected}" }
    }
    return ""
}

# Port shapes of a mirrored cell are those of the plain cell flipped about
# the middle of its outline.
proc mirror_problem {plain mirrored} {
    lassign [dict get $plain outline] px1 -> px2
    lassign [dict get $mirrored outline] mx1 -> mx2
    if {![close_to [expr {$px2 - $px1}] [expr {$mx2 - $mx1}]]} {
        return "widths [expr {$px2 - $px1}] and [expr {$mx2 - $mx1}] differ"
    }
    dict for {net shapes} [dict get $plain ports] {
        set images [lmap shape [dict get $mirrored ports $net] {
            lassign $shape layer a b c d
            format "%s %.3f %.3f %.3f %.3f" $layer [expr {$a - $mx1}] $b [expr {$c - $mx1}] $d
        }]
        foreach shape $shapes {
            lassign $shape layer a b c d
            set image [format "%s %.3f %.3f %.3f %.3f" $layer \
                [expr {$px2 - $c}] $b [expr {$px2 - $a}] $d]
            if {$image ni $images} {
                return "$net shape {$shape} has no mirror image"
            }
        }
    }
    return ""
}

# Magic's DRC count of the edit cell, flattened
proc drc_count {name} {
    set parent [cellname list self]
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    load $parent
    return $count
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# The size cases need no Magic and run from here as a script of their own.
if {[catch {exec tclsh [file join $root tests generators logic_sizes.tcl] 2>@1} output]} {
    puts $output
    puts "fail: logic_sizes: the size cases ended with an error"
} else {
    puts $output
}

run_cases scratch_logic {
    set names [reach::logic_names]
    set variants {}
    foreach name $names {
        lappend variants $name [list $name mirrored]
    }

    # every cell plain and mirrored in one row
    load scratch_logic_all -silent
    set origin {1.5 -2.0}
    if {[catch {reach::logic_row cells $variants origin $origin} row]} {
        verdict row_all "refused: $row"
        set row {}
    } else {
        verdict row_all [row_problem $row $variants $origin]
    }
    verdict row_height [expr {$row ne "" && [close_to [dict get $row height] 4.46] ? "" : "height is not 4.46 um"}]
    if {$row ne ""} {
        set cells [dict get $row cells]
        foreach name $names index [lsearch -all $names *] {
            set plain [lindex $cells [expr {2 * $index}]]
            set mirrored [lindex $cells [expr {2 * $index + 1}]]
            verdict mirror_$name [mirror_problem $plain $mirrored]
        }
        verdict row_all_drc [expr {[set count [drc_count scratch_logic_all]] == 0 ? "" : "$count DRC errors"}]
    }

    # every ordered pair of variants side by side: row k puts variant k
    # before and after every variant
    load scratch_logic_pairs -silent
    set problem ""
    foreach left $variants k [lsearch -all $variants *] {
        set entries {}
        foreach right $variants {
            lappend entries $left $right
        }
        lappend entries $left
        if {[catch {reach::logic_row cells $entries origin [list 0 [expr {6.0 * $k}]]} message]} {
            set problem "row $k refused: $message"
            break
        }
    }
    verdict pairs_drawn $problem
    set count [drc_count scratch_logic_pairs]
    verdict pairs_drc [expr {$count == 0 ? "" : "$count DRC errors in [llength $variants] rows of every pair"}]
    select top cell
    gds write [file join $::root build tests logic_pairs.gds]

    # the check must see a 5 nm gap between two cells
    load scratch_logic_gap -silent
    set first [reach::logic_row cells {logic_inv} origin {0 0}]
    set x [expr {[lindex [dict get $first outline] 2] + 0.005}]
    reach::logic_row cells {logic_nand2} origin [list $x 0]
    set count [drc_count scratch_logic_gap]
    verdict gap_found [expr {$count > 0 ? "" : "no DRC error at a 5 nm gap"}]

    # refusals
    foreach {name words parameters} {
        empty_row           "cells is empty"                              {cells {}}
        unknown_cell        "entry 'logic_nor' is not a logic cell"       {cells {logic_nor}}
        unknown_flag        "ends in 'flipped', not 'mirrored'"           {cells {{logic_inv flipped}}}
        long_entry          "is not a logic cell"                         {cells {{logic_inv mirrored twice}}}
        origin_single       "origin must be an x y pair"                  {cells {logic_inv} origin {0}}
        origin_word         "origin 'left' is not a number"               {cells {logic_inv} origin {left 0}}
        origin_off_grid     "origin 0.0025 um is off the 5 nm grid"       {cells {logic_inv} origin {0.0025 0}}
        origin_over_limit   "origin 10000.005 um is over the maximum"     {cells {logic_inv} origin {10000.005 0}}
        unknown_parameter   "unknown parameter 'rows'"                    {cells {logic_inv} rows 2}
        odd_arguments       "name value pairs"                            {cells}
    } {
        load scratch_logic_$name -silent
        refusal $name logic_row $words [list reach::logic_row {*}$parameters]
    }
}
