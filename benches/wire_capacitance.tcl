#------------------------------------------------------------------------------
# wire_capacitance.tcl: hand figure of a routed net's wire capacitance
#------------------------------------------------------------------------------

# The wires that the comparator's router drew for one net, each taken as
# a line of its length at the per-length capacitance that the wiring
# estimate derives from the SG13G2 Process Specification (area and fringe
# to substrate).  A via landing counts as a line of its long side.
# Usage: tclsh benches/wire_capacitance.tcl WIRES NET

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches wiring_estimate.tcl]

namespace eval wires {
    variable layers {1 Metal1 2 Metal2 3 Metal3}
}

proc wires::fail {message} {
    error "wire_capacitance: $message"
}

# Boxes in um of one net's wires on each router layer, from the file that
# the comparator build writes (net, layer, x1 y1 x2 y2 a line)
proc wires::read {path net} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "$path line $number is not net, layer and box: '$line'"
        }
        lassign $fields name layer x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                fail "$path line $number has '$value' for a coordinate"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            fail "$path line $number holds an empty box"
        }
        if {$name eq $net} {
            lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    if {![llength $result]} {
        fail "$path holds no wire of $net"
    }
    return $result
}

# Capacitance in fF of the wires, and their length in um on each layer
proc wires::figure {boxes} {
    variable layers
    set table [wiring::line_capacitance]
    set total 0.0
    set lengths [dict create]
    foreach {layer box} $boxes {
        if {![dict exists $layers $layer]} continue
        lassign $box x1 y1 x2 y2
        set length [expr {max($x2 - $x1, $y2 - $y1)}]
        set name [dict get $layers $layer]
        if {![dict exists $lengths $name]} { dict set lengths $name 0.0 }
        dict set lengths $name [expr {[dict get $lengths $name] + $length}]
        set total [expr {$total + $length * [dict get $table $name line] / 1000.0}]
    }
    return [list $total $lengths]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/wire_capacitance.tcl WIRES NET"
        exit 2
    }
    if {[catch {
        lassign [wires::figure [wires::read {*}$argv]] total lengths
        dict for {layer length} $lengths {
            puts [format "%s_um = %.2f" $layer $length]
        }
        puts [format "wire_ff = %.3f" $total]
    } message]} {
        puts stderr $message
        exit 1
    }
}
