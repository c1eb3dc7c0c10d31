#------------------------------------------------------------------------------
# balance.tcl: pair balance bench on capacitor-only stand-in cells
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests balance]
file mkdir $work

set cells {
    pair_pmos_input pmos  pair_pmos_odd pmos  pair_pmos_long pmos  pair_pmos_latch split
    pair_nmos_latch nmos  pair_nmos_min nmos  pair_nmos_centroid nmos
}

# Terminals of each kind of cell, and their values where a case names none
set terminals {pmos {GA GB DA DB} nmos {GA GB DA DB} split {GA GB DA DB SA SB}}
proc defaults {kind} {
    global terminals
    return [lrepeat [llength [dict get $terminals $kind]] 10]
}

# Stand-in cell with one capacitor from each terminal to the source (to
# VDD with split sources), and the gate-drain capacitors GA-DA, GB-DB,
# GA-DB and GB-DA of couplings
proc stand_in {cell kind values {garble 0} {couplings {0 0 0 0}}} {
    global terminals
    set ports [dict get {pmos "GA GB DA DB S VDD VSS" nmos "GA GB DA DB S VSS"
        split "GA GB DA DB SA SB VDD VSS"} $kind]
    set common [expr {$kind eq "split" ? "VDD" : "S"}]
    set text ".subckt $cell $ports\n"
    foreach terminal [dict get $terminals $kind] value $values {
        set value [expr {$garble ? "tenf" : "${value}f"}]
        append text "C$terminal $terminal $common $value\n"
    }
    foreach {gate drain} {GA DA GB DB GA DB GB DA} value $couplings {
        if {$value > 0} { append text "C$gate$drain $gate $drain ${value}f\n" }
    }
    return "$text.ends\n"
}

# Stand-ins for the kit's devices: 0.25 fF of gate-drain capacitance for
# each micron of width, times m
set device_ff_per_um 0.25
proc kit_stand_ins {} {
    global device_ff_per_um
    set text ""
    foreach kind {pmos nmos} {
        append text ".subckt sg13_lv_$kind d g s b w=1u l=1u ng=1 pre_layout=1\n"
        append text "Cgd d g {$device_ff_per_um * 1e-9 * w}\n.ends\n"
    }
    return $text
}

# Deck: stand-ins and the supply parameter signoff would give
proc run_deck {name overrides {omit ""} {garble 0} {couplings {}} {devices 1}} {
    global cells
    set deck "* balance test $name\n.param vdd=1.2\n"
    if {$devices} { append deck [kit_stand_ins] }
    foreach {cell kind} $cells {
        if {$cell eq $omit} continue
        set values [defaults $kind]
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        set coupling {0 0 0 0}
        if {[dict exists $couplings $cell]} { set coupling [dict get $couplings $cell] }
        append deck [stand_in $cell $kind $values $garble $coupling]
    }
    return [run_bench $name $deck pair_balance]
}

proc imbalance {a b} {
    return [expr {100.0 * abs($a - $b) / (0.5 * ($a + $b))}]
}

#------------------------------------------------------------------------------
# Cases with a known answer
#------------------------------------------------------------------------------

set lines {}
foreach file {balance.txt balance_split.txt} {
    lappend lines {*}[split [read_file [file join $root tests cases $file]] \n]
}
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]
    set overrides [dict create]
    foreach part [split [lrange $line 1 end] |] {
        set part [string trim $part]
        dict set overrides [lindex $part 0] [lrange $part 1 end]
    }

    lassign [run_deck $name $overrides] status figures
    set problems {}
    set worst 0.0
    foreach {cell kind} $cells {
        set values [defaults $kind]
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        lassign $values ga gb da db sa sb
        set parts {gate drain}
        set pairs [list $ga $gb $da $db]
        if {$kind eq "split"} {
            lappend parts source
            lappend pairs $sa $sb
        }
        set short [string range $cell 5 end]
        foreach part $parts {a b} $pairs {
            set expected [imbalance $a $b]
            compare $figures ${part}_${short}_pct $expected
            set worst [expr {max($worst, $expected)}]
            set key ${part}_${short}_ff
            set mean [expr {($a + $b) / 2.0}]
            if {![dict exists $figures $key] || ![near [dict get $figures $key] $mean]} {
                lappend problems "$key is not the mean $mean fF of the stand-in"
            }
        }
    }
    compare $figures imbalance_pct $worst
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Gate-drain coupling
#------------------------------------------------------------------------------

# Bare fingers of each cell, from the bench's device lines: width in um
# times m, which the stand-in turns into 0.25 fF a micron.  Every cell not
# named in a case couples exactly its bare fingers, so its wiring is zero.
set bare {pmos_input 4.0 pmos_odd 3.0 pmos_long 2.0 pmos_latch 0.5 nmos_latch 1.2 nmos_min 0.6 nmos_centroid 4.0}

# Each case: couplings by cell (GA-DA GB-DB GA-DB GB-DA in fF), then the
# wiring expected for pair_pmos_input and for the worst cell
set coupling_cases {
    wiring_a_worse   {pair_pmos_input {1.3 1.2 0.1 0.05}}                                  0.3   0.3
    wiring_b_worse   {pair_pmos_input {1.2 1.35 0.05 0.1}}                                 0.35  0.35
    worst_cell_first {pair_pmos_input {1.3 1.3 0 0} pair_nmos_centroid {1.6 1.6 0 0}}       0.3   0.6
    worst_cell_last  {pair_pmos_input {1.7 1.7 0 0} pair_nmos_centroid {1.4 1.4 0 0}}       0.7   0.7
    wiring_limit     {pair_pmos_input {1.5001 1.5001 0 0}}                                 0.5001 0.5001
    latch_a_worst    {pair_pmos_input {1.2 1.2 0 0} pair_pmos_latch {0.9 0.825 0 0}}       0.2   0.775
    latch_b_worst    {pair_pmos_input {1.2 1.2 0 0} pair_pmos_latch {0.825 0.9 0 0}}       0.2   0.775
    latch_under_input {pair_pmos_input {1.9 1.9 0 0} pair_pmos_latch {0.9 0.9 0 0}}       0.9   0.9
}
foreach {name couplings input worst} $coupling_cases {
    set full [dict create]
    foreach {short width} $bare {
        set device [expr {$device_ff_per_um * $width}]
        dict set full pair_$short [list $device $device 0 0]
    }
    set full [dict merge $full $couplings]
    lassign [run_deck $name {} "" 0 $full] status figures
    set problems {}
    compare $figures wiring_pmos_input_ff $input
    compare $figures wiring_worst_ff $worst
    lassign [dict get $full pair_pmos_input] aa bb ab ba
    foreach key {gd_a gd_b gd_ab gd_ba} value [list $aa $bb $ab $ba] {
        compare $figures ${key}_pmos_input_ff $value
    }
    compare $figures gd_device_pmos_input_ff [expr {$device_ff_per_um * [dict get $bare pmos_input]}]
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Inputs that must give no figure
#------------------------------------------------------------------------------

foreach {name omit garble} {missing_cell pair_pmos_odd 0 missing_latch pair_pmos_latch 0 garbled_value "" 1} {
    lassign [run_deck $name {} $omit $garble] status figures
    no_figure $name $figures {^(imbalance_pct|wiring_\w+)$}
}
lassign [run_deck missing_devices {} "" 0 {} 0] status figures
no_figure missing_devices $figures {^(imbalance_pct|wiring_\w+)$}
exit 0
