#------------------------------------------------------------------------------
# deck.tcl: decks, ngspice runs and figures for bench tests
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. generators verdict.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-4 + 1e-4 * abs($b)}]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Lines of the form name = value.  The default reads numbers only, so a
# garbled value is no figure at all.
proc figures_of {output {pattern {^(\w+) = ([-+0-9.eE]+)\s*$}}} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Deck in the work folder: the head (title, parameters, stand-ins), then
# the bench from benches/ without its title line, with the replacements of
# changes.  Returns the ngspice status and the figures.
proc run_bench {name head bench {pattern {}} {changes {}}} {
    global root work
    set text [string map [list {$ROOT} $root {*}$changes] [read_file [file join $root benches $bench.sp]]]
    set path [file join $work $name.sp]
    write_file $path "$head[join [lrange [split $text \n] 1 end] \n]\n"
    set status [catch {exec ngspice -b $path </dev/null 2>@1} output]
    if {$pattern eq ""} {
        return [list $status [figures_of $output]]
    }
    return [list $status [figures_of $output $pattern]]
}

# ngspice on a deck that loads the kit's models, run in the deck's folder
proc run_kit_deck {path} {
    set folder [file dirname $path]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return [exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b [file tail $path]" 2>@1]
}

# Finger count, width and length in um of half a of a pair cell, from its
# schematic; needs mag/lib/common.tcl
proc half_fingers {path cell} {
    set count 0
    foreach device [reach::schematic $path $cell] {
        if {![regexp -nocase {^xma\d+$} [dict get $device name]]} continue
        incr count
        set w [dict get $device params w]
        set l [dict get $device params l]
    }
    if {!$count} {
        error "$cell has no XMA finger"
    }
    return [list $count $w $l]
}

#------------------------------------------------------------------------------
# Verdicts
#------------------------------------------------------------------------------

# A simulated figure against its hand value, within a relative tolerance
proc agrees {simulated hand tolerance} {
    if {$hand <= 0} {
        error "hand value $hand is not positive"
    }
    return [expr {abs($simulated / $hand - 1.0) <= $tolerance}]
}

# One figure against its hand value, added to the caller's problems
proc compare {figures key expected} {
    upvar problems problems
    if {![dict exists $figures $key]} {
        lappend problems "no $key"
    } elseif {![near [dict get $figures $key] $expected]} {
        lappend problems "$key [dict get $figures $key], expected $expected"
    }
}

proc bench_verdict {name status problems} {
    if {$status} { lappend problems "ngspice failed" }
    verdict $name [join $problems "; "]
}

# A deck with a cell missing or garbled must print no figure whose name
# matches the pattern, or no figure at all without one.
proc no_figure {name figures {pattern {}}} {
    set printed [lmap key [dict keys $figures] {
        if {![regexp $pattern $key]} continue
        expr {"$key = [dict get $figures $key]"}
    }]
    verdict $name [expr {[llength $printed] ? "printed [join $printed {, }]" : ""}]
}
