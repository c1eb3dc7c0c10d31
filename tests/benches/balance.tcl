#------------------------------------------------------------------------------
# balance.tcl: pair balance bench on capacitor-only stand-in cells
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests balance]
file mkdir $work

set cells {
    pair_pmos_input pmos  pair_pmos_odd pmos  pair_pmos_long pmos
    pair_nmos_latch nmos  pair_nmos_min nmos  pair_nmos_centroid nmos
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

# Deck: stand-ins and the supply parameter signoff would give
proc run_deck {name overrides {omit ""} {garble 0}} {
    global cells
    set deck "* balance test $name\n.param vdd=1.2\n"
    foreach {cell kind} $cells {
        if {$cell eq $omit} continue
        set values {10 10 10 10}
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        append deck [stand_in $cell $kind $values $garble]
    }
    return [run_bench $name $deck pair_balance]
}

proc imbalance {a b} {
    return [expr {100.0 * abs($a - $b) / (0.5 * ($a + $b))}]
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
            compare $figures ${part}_${short}_pct $expected
            set worst [expr {max($worst, $expected)}]
        }
        foreach part {gate drain} mean [list [expr {($ga + $gb) / 2.0}] [expr {($da + $db) / 2.0}]] {
            set key ${part}_${short}_ff
            if {![dict exists $figures $key] || ![near [dict get $figures $key] $mean]} {
                lappend problems "$key is not the mean $mean fF of the stand-in"
            }
        }
    }
    compare $figures imbalance_pct $worst
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Inputs that must give no figure
#------------------------------------------------------------------------------

foreach {name omit garble} {missing_cell pair_pmos_odd 0 garbled_value "" 1} {
    lassign [run_deck $name {} $omit $garble] status figures
    no_figure $name $figures {^imbalance_pct$}
}
exit 0
