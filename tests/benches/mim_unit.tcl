#------------------------------------------------------------------------------
# mim_unit.tcl: MIM ratio bench on stand-ins, unit capacitance by hand
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests mim_unit]
file mkdir $work
set config [expr {$argc ? [lindex $argv 0] : "signoff/primitives.toml"}]

set defaults {
    c0 2  c1 2  c2 4  c3 8  c4 16
    p1 2  p2 4  p3 8  pa 2  pb 2
    q1 2  q2 4  q3 8  qa 2  qb 2
}

#------------------------------------------------------------------------------
# Bench arithmetic on stand-in cells
#------------------------------------------------------------------------------

# Ideal capacitors in the port order of the cells; the LSB of each node is
# the series pair through its own middle node.
proc stand_in_value {values garble key} {
    expr {$garble ? "twof" : "[dict get $values $key]f"}
}

proc stand_ins {values omit garble} {
    set value [list stand_in_value $values $garble]
    set text ""
    if {$omit ne "mim_4x4"} {
        append text ".subckt mim_4x4 TOP C0 C1 C2 C3 C4 VSS\n"
        foreach group {0 1 2 3 4} {
            append text "CC$group TOP C$group [{*}$value c$group]\n"
        }
        append text ".ends\n"
    }
    if {$omit ne "mim_trim"} {
        append text ".subckt mim_trim P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS\n"
        foreach node {P Q} {
            set n [string tolower $node]
            foreach bit {1 2 3} {
                append text "C$node$bit $node ${node}S$bit [{*}$value $n$bit]\n"
            }
            append text "C${node}A $node ${node}M [{*}$value ${n}a]\n"
            append text "C${node}B ${node}S0 ${node}M [{*}$value ${n}b]\n"
        }
        append text ".ends\n"
    }
    return $text
}

proc run_deck {name values {omit ""} {garble 0}} {
    return [run_bench $name "* mim ratio test $name\n[stand_ins $values $omit $garble]" mim_ratio]
}

# The figures the bench must print for given stand-in values
proc expected {values} {
    dict with values {}
    set caps [dict create c0 $c0 c1 $c1 c2 $c2 c3 $c3 c4 $c4 p1 $p1 p2 $p2 p3 $p3 \
        q1 $q1 q2 $q2 q3 $q3 \
        p0 [expr {double($pa) * $pb / ($pa + $pb)}] q0 [expr {double($qa) * $qb / ($qa + $qb)}]]
    set result [dict create]
    dict for {group cap} $caps {
        dict set result ${group}_ff $cap
    }
    set worst 0.0
    foreach {group reference ideal} {c0 c1 1 c2 c1 2 c3 c1 4 c4 c1 8 \
            p0 p1 0.5 p2 p1 2 p3 p1 4 q0 q1 0.5 q2 q1 2 q3 q1 4} {
        set ratio [expr {double([dict get $caps $group]) / [dict get $caps $reference]}]
        dict set result ${group}_ratio $ratio
        set worst [expr {max($worst, 100.0 * abs($ratio / $ideal - 1))}]
    }
    dict set result ratio_error_pct $worst
    set mismatch 0.0
    foreach bit {0 1 2 3} {
        set p [dict get $caps p$bit]
        set q [dict get $caps q$bit]
        set mismatch [expr {max($mismatch, 100.0 * abs($p - $q) / (0.5 * ($p + $q)))}]
    }
    dict set result pq_mismatch_pct $mismatch
    return $result
}

foreach line [split [read_file [file join $root tests cases mim_unit.txt]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]
    set values [dict merge $defaults [lrange $line 1 end]]

    lassign [run_deck $name $values] status figures
    set problems {}
    dict for {key value} [expected $values] {
        compare $figures $key $value
    }
    bench_verdict $name $status $problems
}

# inputs that must give no figure
foreach {name omit garble} {missing_4x4 mim_4x4 0 missing_trim mim_trim 0 garbled_value "" 1} {
    lassign [run_deck $name $defaults $omit $garble] status figures
    no_figure $name $figures {_pct$}
}

#------------------------------------------------------------------------------
# Unit capacitance against the process specification
#------------------------------------------------------------------------------

# SG13G2 Process Specification, section 2.12 MIM Capacitor: specific area
# capacitance CMIMA 1.5 fF/um2 and perimeter capacitance CMIMP 40 aF/um.
set side 1.15
set hand [expr {1.5 * $side * $side + 0.040 * 4 * $side}]

# A factor of two must fail, so the extracted unit is held within 20 %.
proc unit_problem {value hand} {
    if {![string is double -strict $value]} {
        return "unit capacitance '$value' is not a number"
    }
    set error [expr {100.0 * ($value / $hand - 1)}]
    if {abs($error) > 20.0} {
        return [format "unit %.4g fF is %+.1f %% from the hand value %.4g fF" $value $error $hand]
    }
    return ""
}

# The single unit of mim_4x4 as the bench prints it in a signoff sim line
proc unit_from {output} {
    if {[regexp {(?:^|[\s,])c1_ff=([^,\s]+)} $output -> value]} {
        return $value
    }
    return ""
}

proc judged {name problem want_refusal} {
    if {$want_refusal} {
        if {$problem eq ""} {
            puts "fail: $name: accepted"
        } else {
            puts "pass: $name"
        }
    } elseif {$problem ne ""} {
        puts "fail: $name: $problem"
    } else {
        puts "pass: $name"
    }
}

foreach {name factor refuse} {
    hand_value     1.0  0
    half_hand      0.5  1
    double_hand    2.0  1
    inside_high    1.19 0
    past_high      1.21 1
    inside_low     0.81 0
    past_low       0.79 1
} {
    judged $name [unit_problem [expr {$factor * $hand}] $hand] $refuse
}
foreach {name output} {
    garbled_output "mim tt: c0_ff=2.41, c1_ff=two, c2_ff=4.8"
    missing_unit   "mim tt: c0_ff=2.41, c2_ff=4.8"
} {
    judged $name [unit_problem [unit_from $output] $hand] 1
}

set status [catch {exec signoff sim $config mim --corner tt </dev/null 2>@1} output]
set value [unit_from $output]
if {$status || $value eq ""} {
    puts "fail: unit_extracted: no unit capacitance from 'signoff sim $config mim --corner tt': [lindex [split $output \n] 0]"
} else {
    judged unit_extracted [unit_problem $value $hand] 0
}
exit 0
