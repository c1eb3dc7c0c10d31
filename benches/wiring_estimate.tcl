#------------------------------------------------------------------------------
# wiring_estimate.tcl: comparator net capacitance from placed terminals
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root mag lib common.tcl]

namespace eval wiring {
    variable root $::root

    #--------------------------------------------------------------------------
    # Interconnect stack
    #--------------------------------------------------------------------------

    # SG13G2 Process Specification, section 2.16 Layer Thickness Values
    # (metal thickness, and the isolator under it, in um) and section 2.17
    # Parasitic Capacitances (area capacitance to the level below, target,
    # aF/um2).  Under Metal1 the isolator is TSTI plus TILD0, because the
    # Metal1 to substrate figure is taken over field oxide.  Minimum widths
    # are rules M1.a, Mn.a and TM1.a of the SG13G2 Process Design Rules,
    # sections 5.16, 5.17 and 5.22.
    #   layer      width  thickness  isolator  area
    variable stack {
        Metal1     0.16   0.42       1.04      37.0
        Metal2     0.20   0.49       0.54      68.0
        Metal3     0.20   0.49       0.54      68.0
        Metal4     0.20   0.49       0.54      68.0
        Metal5     0.20   0.49       0.54      68.0
        TopMetal1  1.64   2.00       0.85      42.5
    }

    #--------------------------------------------------------------------------
    # Route layers
    #--------------------------------------------------------------------------

    # Metal1 holds the device straps, so the core and input nets run across
    # on Metal2 and up on Metal3.  The clocks keep to Metal2 both ways,
    # because no signal may cross under a switched trim plate on Metal3.
    #   net   across  up
    variable routes {
        P     Metal2  Metal3
        Q     Metal2  Metal3
        XA    Metal2  Metal3
        XB    Metal2  Metal3
        INP   Metal2  Metal3
        INN   Metal2  Metal3
        CLKB  Metal2  Metal2
        CLKI  Metal2  Metal2
    }

    # Matched pairs, each routed to equal length
    variable pairs {P Q XA XB INP INN}

    # A terminal on a layer outside the net's route layers is reached
    # through a via stack, with a landing pad on each level that the stack
    # passes.  Each pad is counted as this length of minimum-width line.
    variable pad_length 0.5
}

proc wiring::fail {message} {
    error "wiring_estimate: $message"
}

#------------------------------------------------------------------------------
# Line capacitance
#------------------------------------------------------------------------------

# The specification gives area capacitance only, with no fringe.  The area
# capacitance of each level to substrate is the series stack of the given
# figures, where an empty metal level counts as isolator of the permittivity
# above it.  The line capacitance of a minimum-width line over substrate
# is Sakurai and Tamaru's fit for a line over a plane (area plus fringe), at
# the height that gives the same area capacitance.  The fit is stretched
# here (w/h down to 0.07), so the Magic extraction is the cross-check.
proc wiring::line_capacitance {} {
    variable stack
    set result [dict create]
    set inverse 0.0
    set thickness_below 0.0
    foreach {layer width thickness isolator area} $stack {
        set permittivity [expr {$area * $isolator}]
        set inverse [expr {$inverse + $thickness_below / $permittivity + 1.0 / $area}]
        set to_substrate [expr {1.0 / $inverse}]
        set height [expr {$permittivity / $to_substrate}]
        set line [expr {$permittivity * (1.15 * $width / $height
            + 2.80 * pow($thickness / $height, 0.222))}]
        dict set result $layer [dict create width $width area $to_substrate line $line]
        set thickness_below $thickness
    }
    return $result
}

proc wiring::nets {} {
    variable routes
    return [lmap {net - -} $routes {set net}]
}

proc wiring::route {net} {
    variable routes
    foreach {name across up} $routes {
        if {$name eq $net} { return [list $across $up] }
    }
    fail "net '$net' has no route layers"
}

proc wiring::layers {} {
    variable stack
    return [lmap {layer - - - -} $stack {set layer}]
}

proc wiring::level {layer} {
    set index [lsearch -exact [layers] $layer]
    if {$index < 0} {
        fail "unknown layer '$layer'"
    }
    return $index
}

#------------------------------------------------------------------------------
# Terminals
#------------------------------------------------------------------------------

# Net name to a list of {layer x y}
proc wiring::read_terminals {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail "cannot read the terminals file $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    set terminals [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words net layer x y
        if {[llength $words] != 4 || ![string is double -strict $x]
                || ![string is double -strict $y]} {
            fail "$path line $number: expected NET LAYER X Y, read '$line'"
        }
        if {[lsearch -exact [layers] $layer] < 0} {
            fail "$path line $number: unknown layer '$layer'"
        }
        if {[lsearch -exact [nets] $net] < 0} {
            fail "$path line $number: net '$net' has no route layers"
        }
        dict lappend terminals $net [list $layer [expr {double($x)}] [expr {double($y)}]]
    }

    foreach net [nets] {
        if {![dict exists $terminals $net]} {
            fail "$path: no terminal of net $net"
        }
        set count [llength [dict get $terminals $net]]
        if {$count < 2} {
            fail "$path: net $net has $count terminal, two or more are needed"
        }
    }
    return $terminals
}

#------------------------------------------------------------------------------
# Wire length
#------------------------------------------------------------------------------

proc wiring::distance {a b} {
    lassign $a - xa ya
    lassign $b - xb yb
    return [expr {abs($xa - $xb) + abs($ya - $yb)}]
}

# Rectilinear minimum spanning tree (Prim), as index pairs
proc wiring::spanning_tree {points} {
    set count [llength $points]
    set inside [list 0]
    set outside {}
    for {set i 1} {$i < $count} {incr i} {
        lappend outside $i
    }
    set edges {}
    while {[llength $outside]} {
        set best {}
        foreach i $inside {
            foreach j $outside {
                set length [distance [lindex $points $i] [lindex $points $j]]
                if {$best eq "" || $length < [lindex $best 0]} {
                    set best [list $length $i $j]
                }
            }
        }
        lassign $best - i j
        lappend edges [list $i $j]
        lappend inside $j
        set outside [lsearch -all -inline -exact -not $outside $j]
    }
    return $edges
}

proc wiring::half_perimeter {points} {
    set xs [lmap point $points {lindex $point 1}]
    set ys [lmap point $points {lindex $point 2}]
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]
        + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}

# Via stack pads of one terminal, as a list of layers
proc wiring::pads {layer across up} {
    set low [expr {min([level $across], [level $up])}]
    set high [expr {max([level $across], [level $up])}]
    set here [level $layer]
    set names [layers]
    if {$here < $low} {
        return [lrange $names $here+1 $low-1]
    }
    if {$here > $high} {
        return [lrange $names $high+1 $here-1]
    }
    return {}
}

# Figures of one net: terminals, half perimeter, tree length across and
# up, wire and via capacitance in fF
proc wiring::estimate {net points capacitance} {
    variable pad_length
    lassign [route $net] across up

    set horizontal 0.0
    set vertical 0.0
    foreach edge [spanning_tree $points] {
        lassign $edge i j
        lassign [lindex $points $i] - xa ya
        lassign [lindex $points $j] - xb yb
        set horizontal [expr {$horizontal + abs($xa - $xb)}]
        set vertical [expr {$vertical + abs($ya - $yb)}]
    }
    set wire [expr {($horizontal * [dict get $capacitance $across line]
        + $vertical * [dict get $capacitance $up line]) / 1000.0}]

    set via 0.0
    foreach point $points {
        foreach layer [pads [lindex $point 0] $across $up] {
            set via [expr {$via + $pad_length * [dict get $capacitance $layer line] / 1000.0}]
        }
    }
    return [dict create terminals [llength $points] half_perimeter [half_perimeter $points] \
        horizontal $horizontal vertical $vertical length [expr {$horizontal + $vertical}] \
        across $across up $up wire $wire via $via total [expr {$wire + $via}]]
}

# The nets of each matched pair are routed to the length of the longer,
# so both carry the larger capacitance.  The placement's own figure stays
# in the report.
proc wiring::matched {figures} {
    variable pairs
    dict for {net figure} $figures {
        dict set figures $net routed [dict get $figure total]
    }
    foreach {first second} $pairs {
        foreach net [list $first $second] {
            if {![dict exists $figures $net]} {
                fail "matched net $net has no estimate"
            }
        }
        set larger [expr {max([dict get $figures $first total], [dict get $figures $second total])}]
        dict set figures $first routed $larger
        dict set figures $second routed $larger
    }
    return $figures
}

#------------------------------------------------------------------------------
# Outputs
#------------------------------------------------------------------------------

proc wiring::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc wiring::read_file {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc wiring::report {source capacitance figures} {
    set text "# Wiring estimate of the comparator from $source\n\n"
    append text "# Minimum-width line over substrate\n"
    append text [format "# %-10s %8s %14s %14s\n" layer width_um area_aF_um2 line_aF_um]
    foreach layer [layers] {
        dict with capacitance $layer {
            append text [format "# %-10s %8.2f %14.2f %14.2f\n" $layer $width $area $line]
        }
    }
    append text "\n"
    append text [format "%-6s %9s %14s %9s %8s %8s %-14s %8s %8s %9s\n" net terminals \
        half_perim_um length_um across_um up_um layer via_fF cap_fF routed_fF]
    dict for {net figure} $figures {
        dict with figure {
            set pair [expr {$across eq $up ? $across : "$across/$up"}]
            append text [format "%-6s %9d %14.2f %9.2f %8.2f %8.2f %-14s %8.4f %8.4f %9.4f\n" \
                $net $terminals $half_perimeter $length $horizontal $vertical \
                $pair $via $total $routed]
        }
    }
    return $text
}

# The comparator's schematic with a capacitor to VSS on every estimated net
proc wiring::variant_schematic {path source figures} {
    set nodes [dict create]
    foreach device [reach::schematic $path comparator] {
        foreach node [dict get $device nodes] {
            dict set nodes $node 1
        }
    }
    dict for {net figure} $figures {
        if {![dict exists $nodes $net]} {
            fail "net $net is on no device of comparator in $path"
        }
    }

    set lines [split [read_file $path] \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s+comparator\s}]
    if {$start < 0} {
        fail "no subcircuit comparator in $path"
    }
    set end [lsearch -regexp -start $start $lines {(?i)^\s*\.ends\y}]
    if {$end < 0} {
        fail "the subcircuit comparator in $path has no .ends"
    }
    set added [list "* wiring estimate from $source"]
    dict for {net figure} $figures {
        lappend added [format "%-12s %-5s VSS %.4ff" Cwire_$net $net [dict get $figure routed]]
    }
    return [join [linsert $lines $end {*}$added] \n]
}

# signoff/comparator.toml with the schematic of each given cell moved to
# its variant.  A [[cell]] table of such a cell that is already there gets
# the schematic in its own table.
proc wiring::variant_config {path schematics} {
    set text [read_file $path]
    if {![regexp -line {^\s*include\s*=} $text]} {
        fail "$path has no include of the limits"
    }
    if {![regexp -line {^\s*\[library\]\s*$} $text]} {
        fail "$path has no \[library\] table"
    }

    set blocks {}
    set block {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line] && [llength $block]} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block

    set found {}
    set result {}
    foreach block $blocks {
        dict for {cell schematic} $schematics {
            if {[string trim [lindex $block 0]] eq {[[cell]]}
                    && [lsearch -regexp $block "^\\s*name\\s*=\\s*\"$cell\"\\s*\$"] >= 0} {
                set block [lsearch -all -inline -regexp -not $block {^\s*schematic\s*=}]
                set block [linsert $block 1 "schematic = \"$schematic\""]
                lappend found $cell
            }
        }
        lappend result {*}$block
    }
    set text [join $result \n]
    dict for {cell schematic} $schematics {
        if {$cell ni $found} {
            append text "\n\n\[\[cell\]\]\nname = \"$cell\"\nschematic = \"$schematic\"\n"
        }
    }
    return "# Written by benches/wiring_estimate.tcl from $path\n$text"
}

proc wiring::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] != 0} {
        fail "$path is outside the project, so signoff cannot take it"
    }
    return [string range $path [string length $root/] end]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc wiring::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        fail "usage: tclsh benches/wiring_estimate.tcl TERMINALS ?FOLDER? ?ARRAY?"
    }
    lassign $arguments terminals_path folder array
    if {$folder eq ""} {
        set folder [file join $root build estimate]
    }
    set folder [file normalize $folder]
    set schematic [file join $folder spice comparator.spice]

    # Outputs of an earlier run go first, so a failed run leaves none.
    set array_copy [file join $folder spice mim_trim.spice]
    foreach path [list [file join $folder wiring.txt] $schematic $array_copy [file join $folder comparator.toml]] {
        file delete $path
    }

    set capacitance [line_capacitance]
    set terminals [read_terminals $terminals_path]
    set figures [dict create]
    foreach net [nets] {
        dict set figures $net [estimate $net [dict get $terminals $net] $capacitance]
    }
    set figures [matched $figures]

    set source $terminals_path
    catch {set source [relative $terminals_path]}

    set spice [variant_schematic [file join $root spice comparator.spice] $source $figures]
    set schematics [dict create comparator [relative $schematic]]

    # The extracted trim array, when given, stands in for its schematic.
    if {$array ne ""} {
        set netlist [read_file $array]
        if {![regexp -line -nocase {^\s*\.subckt\s+mim_trim\s} $netlist]} {
            fail "$array holds no subcircuit mim_trim"
        }
        dict set schematics mim_trim [relative $array_copy]
    }
    set config [variant_config [file join $root signoff comparator.toml] $schematics]
    write_file [file join $folder wiring.txt] [report $source $capacitance $figures]
    write_file $schematic "$spice"
    if {$array ne ""} {
        write_file $array_copy $netlist
    }
    write_file [file join $folder comparator.toml] $config
    puts "wiring_estimate: [relative [file join $folder wiring.txt]]"
}

# Run as a script; sourced, it gives its procedures only.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
