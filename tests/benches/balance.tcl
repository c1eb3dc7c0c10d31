#------------------------------------------------------------------------------
# balance.tcl: pair balance bench on capacitor-only stand-in cells
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build tests balance]
file mkdir $work

set cells {
    pair_pmos_input pmos  pair_pmos_odd pmos  pair_pmos_long pmos
    pair_nmos_latch nmos  pair_nmos_min nmos  pair_nmos_centroid nmos
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stand-in cell with one capacitor from each terminal to the source
proc stand_in {cell kind values {garble 0}} {
    set ports [expr {$kind eq "pmos" ? "GA GB DA DB S VDD VSS" : "GA GB DA DB S VSS"}]
    set text ".subckt $cell $ports\n"
    foreach terminal {GA GB DA DB} value $values {
        set value [expr {$garble ? "tenf" : "${value}f"}]
        append text "C$terminal $terminal S $value\n"
    }
    return "$text.ends\n"
}

# Deck: stand-ins, the supply parameter signoff would give, then the bench
proc run_deck {name overrides {omit ""} {garble 0}} {
    global cells root work
    set deck "* balance test $name\n.param vdd=1.2\n"
    foreach {cell kind} $cells {
        if {$cell eq $omit} continue
        set values {10 10 10 10}
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        append deck [stand_in $cell $kind $values $garble]
    }
    set bench [read_file [file join $root benches pair_balance.sp]]
    append deck [join [lrange [split $bench \n] 1 end] \n]
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    set status [catch {exec ngspice -b $path </dev/null 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

proc imbalance {a b} {
    return [expr {100.0 * abs($a - $b) / (0.5 * ($a + $b))}]
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-4 + 1e-4 * abs($b)}]
}

#------------------------------------------------------------------------------
# Cases with a known answer
#------------------------------------------------------------------------------

foreach line [split [read_file [file join $root tests cases balance.txt]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]
    set overrides [dict create]
    foreach part [split [lrange $line 1 end] |] {
        set part [string trim $part]
        dict set overrides [lindex $part 0] [lrange $part 1 4]
    }

    lassign [run_deck $name $overrides] status figures
    set problems {}
    set worst 0.0
    foreach {cell kind} $cells {
        set values {10 10 10 10}
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        lassign $values ga gb da db
        set short [string range $cell 5 end]
        foreach part {gate drain} expected [list [imbalance $ga $gb] [imbalance $da $db]] {
            set key ${part}_${short}_pct
            if {![dict exists $figures $key]} {
                lappend problems "no $key"
            } elseif {![near [dict get $figures $key] $expected]} {
                lappend problems "$key [dict get $figures $key], expected $expected"
            }
            set worst [expr {max($worst, $expected)}]
        }
        foreach part {gate drain} mean [list [expr {($ga + $gb) / 2.0}] [expr {($da + $db) / 2.0}]] {
            set key ${part}_${short}_ff
            if {![dict exists $figures $key] || ![near [dict get $figures $key] $mean]} {
                lappend problems "$key is not the mean $mean fF of the stand-in"
            }
        }
    }
    if {![dict exists $figures imbalance_pct]} {
        lappend problems "no imbalance_pct"
    } elseif {![near [dict get $figures imbalance_pct] $worst]} {
        lappend problems "imbalance_pct [dict get $figures imbalance_pct], expected $worst"
    }
    if {$status} { lappend problems "ngspice failed" }
    if {[llength $problems]} {
        puts "fail: $name: [join $problems {; }]"
    } else {
        puts "pass: $name"
    }
}

#------------------------------------------------------------------------------
# Inputs that must give no figure
#------------------------------------------------------------------------------

foreach {name omit garble} {missing_cell pair_pmos_odd 0 garbled_value "" 1} {
    lassign [run_deck $name {} $omit $garble] status figures
    if {[dict exists $figures imbalance_pct]} {
        puts "fail: $name: printed imbalance_pct = [dict get $figures imbalance_pct]"
    } else {
        puts "pass: $name"
    }
}
exit 0
