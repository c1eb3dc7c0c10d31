#------------------------------------------------------------------------------
# mirror_ratio.tcl: mirror ratio bench on ideal stand-in cells
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests mirror_ratio]
file mkdir $work

# cell, type, reference units, ratio
set cells {
    mirror_nmos_1x1 nmos 2 1
    mirror_nmos_1x4 nmos 1 4
    mirror_pmos_1x1 pmos 2 1
    mirror_pmos_1x4 pmos 1 4
}
set unit  2e-6
set sweep {0.3 0.9}

# Every cell not named in a case keeps a gain of 1.001 and no resistor.
set plain {1.001 0 0}

# Stand-in mirror: a resistor takes the reference current, a CCCS of gain
# times the ratio gives the output, and an optional resistor from OUT to a
# knee at |Vds| = knee adds (|Vds| - knee)/R.
proc stand_in {cell type ratio values {garble 0}} {
    lassign $values gain resistance knee
    set mirror [expr {$garble ? "twelve" : $gain * $ratio}]
    if {$type eq "nmos"} {
        set text ".subckt $cell IN OUT VSS\n"
        append text "Vsense IN mid 0\nRref mid VSS 100k\nFout OUT VSS Vsense $mirror\n"
        if {$resistance > 0} {
            append text "Vknee knee VSS $knee\nRout OUT knee $resistance\n"
        }
    } else {
        set text ".subckt $cell IN OUT VDD VSS\n"
        append text "Rref VDD mid 100k\nVsense mid IN 0\nFout VDD OUT Vsense $mirror\n"
        if {$resistance > 0} {
            append text "Vknee VDD knee $knee\nRout knee OUT $resistance\n"
        }
    }
    return "$text.ends\n"
}

# Deck: stand-ins and the supply parameter signoff would give
proc run_deck {name overrides {omit ""} {garble 0}} {
    global cells plain
    set deck "* mirror ratio test $name\n.param vdd=1.2\n"
    foreach {cell type units ratio} $cells {
        if {$cell eq $omit} continue
        set values $plain
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        append deck [stand_in $cell $type $ratio $values $garble]
    }
    return [run_bench $name $deck mirror_ratio]
}

# Hand value: the error is linear in |Vds|, so the worst lies at an end.
proc expected_pct {values units ratio} {
    global unit sweep
    lassign $values gain resistance knee
    set worst 0.0
    foreach vds $sweep {
        set error [expr {$gain - 1.0}]
        if {$resistance > 0} {
            set error [expr {$error + ($vds - $knee) / ($resistance * $ratio * $units * $unit)}]
        }
        set worst [expr {max($worst, 100.0 * abs($error))}]
    }
    return $worst
}

#------------------------------------------------------------------------------
# Cases with a known answer
#------------------------------------------------------------------------------

# Each case names the cells that differ, with gain, resistor (ohm, 0 for
# none) and knee (V).  Over the 0.6 V sweep a 5 Mohm resistor moves the
# error of a 1x1 (4 uA) by 3 %, and 2.5 Mohm that of a 1x4 (8 uA).
set cases {
    plain_cells         {}
    low_end_larger      {mirror_nmos_1x1 {1.0 5e6 0.9}}
    high_end_larger     {mirror_nmos_1x1 {1.0 5e6 0.3}}
    pmos_low_end        {mirror_pmos_1x4 {1.0 2.5e6 0.9}}
    pmos_high_end       {mirror_pmos_1x1 {1.0 5e6 0.3}}
    gain_up_slope       {mirror_nmos_1x4 {1.01 1.25e6 0.6}}
    gain_down_slope     {mirror_nmos_1x4 {0.99 1.25e6 0.6}}
    negative_error      {mirror_pmos_1x4 {0.97 0 0}}
    positive_error      {mirror_pmos_1x4 {1.03 0 0}}
    inside_limit        {mirror_nmos_1x1 {1.099 0 0}}
    past_limit          {mirror_nmos_1x1 {0.899 0 0}}
    cells_in_order      {mirror_nmos_1x4 {1.02 0 0} mirror_pmos_1x1 {1.03 0 0}}
    cells_reversed      {mirror_nmos_1x4 {1.03 0 0} mirror_pmos_1x1 {1.02 0 0}}
}

foreach {name overrides} $cases {
    lassign [run_deck $name $overrides] status figures
    set problems {}
    set worst 0.0
    foreach {cell type units ratio} $cells {
        set values $plain
        if {[dict exists $overrides $cell]} { set values [dict get $overrides $cell] }
        set expected [expected_pct $values $units $ratio]
        compare $figures error_[string range $cell 7 end]_pct $expected
        set worst [expr {max($worst, $expected)}]
    }
    compare $figures ratio_error_pct $worst
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Inputs that must give no figure
#------------------------------------------------------------------------------

foreach {name omit garble} {missing_cell mirror_pmos_1x4 0 garbled_value "" 1} {
    lassign [run_deck $name {} $omit $garble] status figures
    no_figure $name $figures {^ratio_error_pct$}
}
exit 0
