#------------------------------------------------------------------------------
# setup.tcl: library loading and shape checks for Magic tests
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]

# Returned shapes
proc shape_problem {net shape outline} {
    if {[llength $shape] != 5} {
        return "$net shape {$shape} is not layer x1 y1 x2 y2"
    }
    lassign $shape layer x1 y1 x2 y2
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            return "$net shape {$shape} holds '$value'"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        return "$net shape {$shape} is empty"
    }
    lassign $outline ox1 oy1 ox2 oy2
    if {$x1 < $ox1 - 1e-6 || $y1 < $oy1 - 1e-6 || $x2 > $ox2 + 1e-6 || $y2 > $oy2 + 1e-6} {
        return "$net shape {$shape} leaves the outline {$outline}"
    }
    return ""
}

# The library and the cases run at global level, because cells.tcl keeps
# its root in a global.  Any error ends Magic with status 1.
proc run_cases {scratch cases} {
    set status [catch {
        uplevel #0 [list source [file join $::root mag lib cells.tcl]]
        load $scratch -silent
        uplevel #0 $cases
    } message]
    if {$status} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
