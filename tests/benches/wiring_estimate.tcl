#------------------------------------------------------------------------------
# wiring_estimate.tcl: wiring estimate on hand-worked and broken terminals
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests wiring_estimate]
file delete -force $work
file mkdir $work
set script [file join $root benches wiring_estimate.tcl]
set hand [read_file [file join $root tests cases wiring hand.txt]]

# Line capacitance of a minimum-width line, aF/um, by hand from the
# Process Specification figures.  Metal2 to substrate in series:
# 1/37 + 0.42/(68 * 0.54) + 1/68 = 0.05317 um2/aF, so 18.81 aF/um2 and a
# height of 36.72 / 18.81 = 1.952 um.  Then 36.72 * (1.15 * 0.2 / 1.952
# + 2.80 * (0.49 / 1.952)^0.222) = 36.72 * (0.1178 + 2.80 * 0.7357).  Each
# level above adds 0.49/36.72 + 1/68 to the series sum.
set metal2 79.97
set metal3 71.69
set metal4 66.57
set metal5 62.95

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Status, message and folder of one run on the given terminals text
proc estimate {name text} {
    global work script
    set folder [file join $work $name]
    file mkdir $folder
    set path [file join $folder terminals.txt]
    write_file $path $text
    set status [catch {exec tclsh $script $path $folder 2>@1} message]
    return [list $status $message $folder]
}

# Report rows by net, each a dict keyed by the header's column names
proc report_rows {folder} {
    set rows [dict create]
    set header {}
    foreach line [split [read_file [file join $folder wiring.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "#"} continue
        if {[lindex $words 0] eq "net"} {
            set header $words
            continue
        }
        set row [dict create]
        foreach key $header value $words {
            dict set row $key $value
        }
        dict set rows [lindex $words 0] $row
    }
    return $rows
}

proc within {value expected tolerance} {
    return [expr {[string is double -strict $value]
        && abs($value - $expected) <= $tolerance * abs($expected)}]
}

# One net's report row against its hand values
proc check_net {name folder net expected} {
    set problems {}
    set rows [report_rows $folder]
    if {![dict exists $rows $net]} {
        verdict $name "no row of $net in the report"
        return
    }
    set row [dict get $rows $net]
    dict for {key value} $expected {
        if {![dict exists $row $key]} {
            lappend problems "no $key"
        } elseif {[string is double -strict $value]} {
            if {![within [dict get $row $key] $value 1e-3]} {
                lappend problems "$key [dict get $row $key], expected $value"
            }
        } elseif {[dict get $row $key] ne $value} {
            lappend problems "$key [dict get $row $key], expected $value"
        }
    }
    verdict $name [join $problems "; "]
}

# A run that must stop with an error holding words, and write nothing
proc refused {name text words} {
    lassign [estimate $name $text] status message folder
    if {!$status} {
        verdict $name "accepted"
    } elseif {[string first $words $message] < 0} {
        verdict $name "message '$message' lacks '$words'"
    } elseif {[file exists [file join $folder wiring.txt]]} {
        verdict $name "wrote a report"
    } else {
        verdict $name ""
    }
}

# The hand case with the lines of one net taken out, then extra lines
proc edited {text net {extra ""}} {
    set lines [lsearch -all -inline -regexp -not [split $text \n] "^$net\\s"]
    return "[join $lines \n]\n$extra"
}

#------------------------------------------------------------------------------
# Hand cases
#------------------------------------------------------------------------------

# INP from (2, 1) to (7, -3): 5 um across on Metal2 and 4 um up on Metal3
lassign [estimate hand $hand] status message folder
if {$status} {
    puts "fail: hand: $message"
    exit 0
}
check_net two_terminal $folder INP [dict create terminals 2 half_perim_um 9 \
    length_um 9 across_um 5 up_um 4 layer Metal2/Metal3 via_fF 0 \
    cap_fF [expr {(5 * $metal2 + 4 * $metal3) / 1000.0}]]

# P at A (0, 0), B (6, 0), C (6, 8) and D (1, 3) on TopMetal1.  The tree is
# A-D (1 across, 3 up), A-B (6 across) and B-C (8 up), because C is 2 um
# nearer B than D.  D's stack down to Metal3 lands on Metal5 and Metal4.
check_net four_terminal $folder P [dict create terminals 4 half_perim_um 14 \
    length_um 18 across_um 7 up_um 11 \
    via_fF [expr {0.5 * ($metal4 + $metal5) / 1000.0}] \
    cap_fF [expr {(7 * $metal2 + 11 * $metal3 + 0.5 * ($metal4 + $metal5)) / 1000.0}]]

# The clocks keep to Metal2 in both directions.
check_net clock_layer $folder CLKB [dict create length_um 7 layer Metal2 \
    cap_fF [expr {7 * $metal2 / 1000.0}]]

# The same P in two more orders: reversed, and with C first
set lines [split [string trim $hand] \n]
check_net order_reversed [lindex [estimate reversed [join [lreverse $lines] \n]] 2] P \
    [dict create length_um 18 across_um 7 up_um 11]
check_net order_far_first [lindex [estimate far_first [edited $hand P \
    "P Metal2 6.0 8.0\nP TopMetal1 1.0 3.0\nP Metal1 6.0 0.0\nP Metal1 0.0 0.0\n"]] 2] P \
    [dict create length_um 18 across_um 7 up_um 11]

#------------------------------------------------------------------------------
# Variant schematic and configuration
#------------------------------------------------------------------------------

set plain [read_file [file join $root spice comparator.spice]]
set variant [read_file [file join $folder spice comparator.spice]]
set problems {}
if {![regexp -line {^Cwire_P\s+P\s+VSS\s+([0-9.]+)f$} $variant -> value]} {
    lappend problems "no Cwire_P"
} elseif {![within $value [expr {(7 * $metal2 + 11 * $metal3 + 0.5 * ($metal4 + $metal5)) / 1000.0}] 1e-3]} {
    lappend problems "Cwire_P $value fF"
}
set kept [lsearch -all -inline -regexp -not [split $variant \n] {^(Cwire_|\* wiring estimate)}]
if {[join $kept \n] ne $plain} {
    lappend problems "the rest differs from spice/comparator.spice"
}
set added [lsearch -all -regexp [split $variant \n] {^Cwire_}]
set ends [lsearch -regexp [split $variant \n] {^\.ends}]
if {[llength $added] != 8 || [lindex $added end] > $ends} {
    lappend problems "expected eight capacitors before the comparator's .ends"
}
verdict variant_schematic [join $problems "; "]

# Matched nets carry the larger capacitance of their pair, either way round
proc wire_values {folder} {
    set values [dict create]
    foreach line [split [read_file [file join $folder spice comparator.spice]] \n] {
        if {[regexp {^Cwire_(\w+)\s+\w+\s+VSS\s+([0-9.]+)f$} $line -> net value]} {
            dict set values $net $value
        }
    }
    return $values
}
set values [wire_values $folder]
verdict matched_first_longer [expr {[dict get $values Q] == [dict get $values P]
    && [dict get $values XA] == [dict get $values XB] ? "" : "P [dict get $values P], Q [dict get $values Q]"}]
set swapped [join [lmap line [split $hand \n] {
    if {[regexp {^(P|Q)(\s.*)$} $line -> net rest]} {
        set line "[expr {$net eq "P" ? "Q" : "P"}]$rest"
    }
    set line
}] \n]
lassign [estimate swapped $swapped] status message swapped_folder
set swapped_values [expr {$status ? {} : [wire_values $swapped_folder]}]
verdict matched_second_longer [expr {!$status && [dict get $swapped_values P] == [dict get $values P]
    && [dict get $swapped_values Q] == [dict get $values P] ? "" : "status $status, $swapped_values"}]
set rows [report_rows $folder]
verdict matched_report_keeps_own [expr {[dict get $rows Q cap_fF] < [dict get $rows Q routed_fF] ? "" : "Q [dict get $rows Q]"}]

set config [read_file [file join $folder comparator.toml]]
set relative [string range $folder [string length $root/] end]
set problems {}
if {![regexp -line "^schematic = \"$relative/spice/comparator.spice\"$" $config]} {
    lappend problems "the comparator's schematic is not the variant"
}
if {[catch {exec signoff validate [file join $folder comparator.toml] 2>@1} output]} {
    lappend problems "signoff validate: [lindex [split $output \n] end]"
}
verdict variant_config [join $problems "; "]

# The extracted trim array stands in for its schematic
set array_folder [file join $work array]
file mkdir $array_folder
write_file [file join $array_folder terminals.txt] $hand
write_file [file join $array_folder mim_trim.spice] ".subckt mim_trim P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS\nC1 P VSS 1f\n.ends\n"
set problems {}
if {[catch {exec tclsh $script [file join $array_folder terminals.txt] $array_folder \
        [file join $array_folder mim_trim.spice] 2>@1} message]} {
    lappend problems "stopped: $message"
} else {
    set config [read_file [file join $array_folder comparator.toml]]
    set relative [string range $array_folder [string length $root/] end]
    if {![regexp -line "^schematic = \"$relative/spice/mim_trim.spice\"$" $config]} {
        lappend problems "the array's schematic is not the extracted copy"
    }
    if {![file exists [file join $array_folder spice mim_trim.spice]]} {
        lappend problems "no copy of the array"
    }
}
verdict array_extracted [join $problems "; "]

write_file [file join $array_folder other.spice] ".subckt mim_4x4 A B\nC1 A B 1f\n.ends\n"
set status [catch {exec tclsh $script [file join $array_folder terminals.txt] $array_folder \
    [file join $array_folder other.spice] 2>@1} message]
verdict array_without_subckt [expr {$status && [string match "*holds no subcircuit mim_trim*" $message] ? "" : "status $status: $message"}]

#------------------------------------------------------------------------------
# Line capacitance against Magic
#------------------------------------------------------------------------------

# A table value within a third of Magic's extraction of a 20 um line
proc agreement {table extracted} {
    if {![string is double -strict $table] || ![string is double -strict $extracted]
            || $extracted <= 0} {
        return "no comparison of '$table' with '$extracted'"
    }
    set ratio [expr {$table / $extracted}]
    if {$ratio > 4.0 / 3 || $ratio < 3.0 / 4} {
        return [format "table %.4g fF is %.2f times Magic's %.4g fF" $table $ratio $extracted]
    }
    return ""
}

foreach {name table extracted} {
    agree_inside_high 1.33 1.0
    agree_past_high   1.34 1.0
    agree_inside_low  1.0  1.33
    agree_past_low    1.0  1.34
    agree_garbled     1.0  one
} {
    set problem [agreement $table $extracted]
    set refuse [string match *past* $name][string match *garbled* $name]
    if {$refuse ne "00"} {
        verdict $name [expr {$problem eq "" ? "accepted" : ""}]
    } else {
        verdict $name $problem
    }
}

set lines {}
foreach line [split [read_file [file join $folder wiring.txt]] \n] {
    if {[regexp {^#\s+(Metal\d)\s+[0-9.]+\s+[0-9.]+\s+([0-9.]+)$} $line -> layer value]} {
        dict set lines $layer $value
    }
}

set magic_script [file join $work line.tcl]
write_file $magic_script {
    foreach layer {metal2 metal3} {
        load line_$layer -silent
        box values 0um 0um 20um 0.2um
        paint $layer
        box values 0um 0um 0.1um 0.2um
        label W c $layer
        save line_$layer
        extract all
        ext2spice cthresh 0
        ext2spice -o line_$layer.spice
    }
    quit -noprompt
}
set status [catch {exec sh -c "cd [file join $work] && magic -dnull -noconsole -rcfile\
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc line.tcl </dev/null" 2>@1} message]
foreach layer {Metal2 Metal3} {
    set path [file join $work line_[string tolower $layer].spice]
    set extracted ""
    if {[file exists $path]} {
        regexp -line {^C\d+\s+W\s+\S+\s+([0-9.]+)f} [read_file $path] -> extracted
    }
    set table [expr {[dict exists $lines $layer] ? 20 * [dict get $lines $layer] / 1000.0 : ""}]
    verdict magic_[string tolower $layer] [agreement $table $extracted]
}

#------------------------------------------------------------------------------
# Broken inputs
#------------------------------------------------------------------------------

set status [catch {exec tclsh $script [file join $work none.txt] [file join $work none] 2>@1} message]
verdict missing_file [expr {!$status ? "accepted" :
    [string first "cannot read" $message] < 0 ? "message '$message'" : ""}]

refused garbled_fields    "$hand\nP Metal2 1.0\n"        "expected NET LAYER X Y"
refused garbled_number    "$hand\nP Metal2 one 2.0\n"    "expected NET LAYER X Y"
refused unknown_layer     "$hand\nP Metal9 1.0 2.0\n"    "unknown layer 'Metal9'"
refused lower_case_layer  "$hand\nP metal2 1.0 2.0\n"    "unknown layer 'metal2'"
refused unknown_net       "$hand\nOUT Metal2 1.0 2.0\n"  "net 'OUT' has no route layers"
refused missing_net       [edited $hand CLKI]            "no terminal of net CLKI"
refused one_terminal      [edited $hand INN "INN Metal2 12.0 1.0\n"] "net INN has 1 terminal"
refused empty             "# no terminal\n"             "no terminal of net"

# A failed run in the folder of a good one must leave none of its outputs.
estimate stale $hand
lassign [estimate stale "$hand\nP Metal9 1.0 2.0\n"] status message folder
set left [lmap path {wiring.txt spice/comparator.spice comparator.toml} {
    if {![file exists [file join $folder $path]]} continue
    set path
}]
verdict stale_outputs [expr {!$status ? "accepted" : [llength $left] ? "left $left" : ""}]
exit 0
