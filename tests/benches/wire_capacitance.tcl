#------------------------------------------------------------------------------
# wire_capacitance.tcl: routed INP wiring, hand figure against extraction
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source tests/generators/verdict.tcl
source benches/wire_capacitance.tcl

set work [file join $root build tests wire_capacitance]
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The hand figure and the extracted one agree within a factor of 1.5,
# tight enough to show a factor of 2 or a wire left out.
proc agrees {extracted hand} {
    if {$hand <= 0 || $extracted <= 0} { return 0 }
    set ratio [expr {double($extracted) / $hand}]
    return [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}]
}

# Total capacitance in fF on one net of an extracted netlist
proc net_total {path net} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set total 0.0
    set found 0
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        if {[string toupper $a] ne $net && [string toupper $b] ne $net} continue
        if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]} {
            close $handle
            error "$path: capacitor value '$value' is not a number"
        }
        set scale [dict get {f 1.0 a 0.001 p 1000.0 "" 1e15} [string tolower [string index $unit 0]]]
        set total [expr {$total + $number * $scale}]
        set found 1
    }
    close $handle
    if {!$found} {
        error "$path has no capacitor on $net"
    }
    return $total
}

#------------------------------------------------------------------------------
# Hand figure
#------------------------------------------------------------------------------

# A 10 um Metal2 line at 79.97 aF/um (the wiring estimate's table)
set path [write line.txt "A 2 0 0 10 0.2\nB 3 0 1 5 1.2\nA v2 0 0 0.2 0.2\n"]
lassign [wires::figure [wires::read $path A]] total
verdict line_metal2 [expr {abs($total - 0.7997) < 0.002 ? "" : "got $total fF, not 0.7997 fF"}]

foreach {name text words} {
    garbled_line  "A 2 0 0 10\n"          "is not net, layer and box"
    garbled_value "A 2 0 0 ten 0.2\n"     "for a coordinate"
    empty_box     "A 2 0 0 0 0.2\n"       "empty box"
    absent_net    "B 2 0 0 10 0.2\n"      "holds no wire of A"
} {
    set path [write $name.txt $text]
    stopped $name $words [list wires::read $path A]
}
stopped missing_file "cannot read" [list wires::read [file join $work absent.txt] A]

# Agreement just inside and just past each bound, in both orders
foreach {name extracted hand expected} {
    ratio_149  1.49 1.0  1
    ratio_151  1.51 1.0  0
    ratio_068  0.68 1.0  1
    ratio_066  0.66 1.0  0
    ratio_zero 0.0  1.0  0
} {
    verdict $name [expr {[agrees $extracted $hand] == $expected ? "" : "agrees gave the wrong answer"}]
}

set path [write netlist.spice "C1 INP T 1.5f\nC2 inp VSS 500a\nC3 Q T 2f\n"]
verdict net_total [expr {abs([net_total $path INP] - 2.0) < 1e-9 ? "" : "INP total is [net_total $path INP]"}]
set path [write garbled.spice "C1 INP T fF\n"]
stopped net_total_garbled "is not a number" [list net_total $path INP]

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

# INP is the routed net with a single cell terminal: the input pair's gate
# bus.  Its block wiring is the block's extracted total less the pair
# cell's own extracted gate bus.
set wires [file join $root build comparator wires.txt]
if {[catch {
    foreach {config cell} {signoff/comparator.toml comparator signoff/primitives.toml pair_pmos_input} {
        exec signoff extract $config $cell </dev/null >[file join $work extract_$cell.txt] 2>@1
    }
    set block [net_total build/extracted/comparator.spice INP]
    set cell [net_total build/extracted/pair_pmos_input.spice GA]
    lassign [wires::figure [wires::read $wires INP]] hand lengths
    set extracted [expr {$block - $cell}]
} message]} {
    verdict inp_extracted "could not run: $message"
} else {
    set spans [join [lmap {layer length} $lengths {format "%s %.2f um" $layer $length}] ", "]
    puts [format "inp: block %.3f fF, pair gate bus %.3f fF, wiring %.3f fF, hand %.3f fF over %s" \
        $block $cell $extracted $hand $spans]
    verdict inp_extracted [expr {[agrees $extracted $hand] ? "" : \
        [format "extracted %.3f fF against %.3f fF by hand" $extracted $hand]}]
}
