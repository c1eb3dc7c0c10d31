#------------------------------------------------------------------------------
# mim_steps.tcl: trim step bench on stand-ins and extracted capacitances
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]
source [file join $root mag lib common.tcl]

set work [file join $root build tests mim_steps]
file mkdir $work
set config [expr {$argc ? [lindex $argv 0] : "signoff/primitives.toml"}]

set defaults {
    fp 20  p1 2  p2 4  p3 8  pa 2  pb 2
    fq 20  q1 2  q2 4  q3 8  qa 2  qb 2
    gp0 0  gp1 0  gp2 0  gp3 0  mp 0  xp23 0
    gq0 0  gq1 0  gq2 0  gq3 0  mq 0  xq23 0
}

#------------------------------------------------------------------------------
# Stand-ins and their transfer by hand
#------------------------------------------------------------------------------

# Ideal capacitors in the port order of mim_trim; a zero parasitic is left
# out.
proc stand_in {values {garble 0}} {
    set text ".subckt mim_trim P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS\n"
    foreach node {P Q} {
        set n [string tolower $node]
        set elements [list \
            F  $node VSS f$n   1 $node ${node}S1 ${n}1   2 $node ${node}S2 ${n}2 \
            3  $node ${node}S3 ${n}3   A $node ${node}M ${n}a   B ${node}S0 ${node}M ${n}b \
            G0 ${node}S0 VSS g${n}0   G1 ${node}S1 VSS g${n}1   G2 ${node}S2 VSS g${n}2 \
            G3 ${node}S3 VSS g${n}3   M ${node}M VSS m$n   X ${node}S2 ${node}S3 x${n}23]
        foreach {suffix a b key} $elements {
            set value [dict get $values $key]
            if {$value == 0} continue
            append text "C$node$suffix $a $b [expr {$garble ? "twof" : "${value}f"}]\n"
        }
    }
    return "$text.ends\n"
}

# Capacitance at one node for a code: a used plate on VSS, an unused one
# tied to the node, the LSB's middle node a divider between them.
proc hand_cap {values side code} {
    dict with values {}
    set f [set f$side]
    set total [set f$side]
    foreach bit {1 2 3} {
        set on [expr {($code >> $bit) & 1}]
        set total [expr {$total + ($on ? [set $side$bit] : [set g$side$bit])}]
    }
    set a [set ${side}a]
    set b [set ${side}b]
    set m [set m$side]
    if {$code & 1} {
        set total [expr {$total + double($a) * ($b + $m) / ($a + $b + $m)}]
    } else {
        set total [expr {$total + double($a + $b) * $m / ($a + $b + $m) + [set g${side}0]}]
    }
    if {(($code >> 2) & 1) != (($code >> 3) & 1)} {
        set total [expr {$total + [set x${side}23]}]
    }
    return $total
}

proc expected {values} {
    set result [dict create]
    set worst 0.0
    set step_max 0.0
    set step_min ""
    foreach side {p q} {
        set caps [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {hand_cap $values $side $code}]
        set lsb [expr {([lindex $caps end] - [lindex $caps 0]) / 15.0}]
        dict set result lsb_${side}_ff $lsb
        foreach cap $caps code [lsearch -all $caps *] {
            dict set result $side${code}_ff $cap
            if {$code == 0} continue
            set step [expr {$cap - [lindex $caps $code-1]}]
            set dnl [expr {$step / $lsb - 1}]
            if {abs($dnl) > abs($worst)} { set worst $dnl }
            set step_max [expr {max($step_max, $step)}]
            if {$step_min eq "" || $step / $lsb < $step_min} { set step_min [expr {$step / $lsb}] }
        }
    }
    set difference 0.0
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set difference [expr {max($difference, abs([dict get $result p${code}_ff] - [dict get $result q${code}_ff]))}]
    }
    dict set result step_max_ff $step_max
    dict set result step_min_lsb $step_min
    dict set result dnl_lsb $worst
    dict set result monotonic [expr {$step_min > 0 ? 1 : 0}]
    dict set result pq_difference_ff $difference
    return $result
}

# Limits of one own row from a configuration, as {min max}
proc row_limits {path row} {
    set spec 0
    set fields {}
    foreach line [concat [split [read_file $path] \n] {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$spec && [dict exists $fields name] && [dict get $fields name] eq $row} {
                return [lmap key {min max} {
                    expr {[dict exists $fields $key] ? [dict get $fields $key] : ""}
                }]
            }
            set spec [expr {[string trim $line] eq "\[\[spec\]\]"}]
            set fields {}
        } elseif {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set fields $key [string trim $value \"]
        }
    }
    error "no row $row in $path"
}

proc within {value limits} {
    lassign $limits low high
    if {$low ne "" && $value < $low} { return 0 }
    if {$high ne "" && $value > $high} { return 0 }
    return 1
}

set figure_of {mim_dnl dnl_lsb mim_monotonic monotonic mim_pq pq_difference_ff}

#------------------------------------------------------------------------------
# Bench arithmetic on stand-ins
#------------------------------------------------------------------------------

proc run_deck {name values {omit 0} {garble 0}} {
    set head "* mim steps test $name\n"
    if {!$omit} { append head [stand_in $values $garble] }
    return [run_bench $name $head mim_steps]
}

foreach line [split [read_file [file join $root tests cases mim_steps.txt]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lassign $line name row side
    set values [dict merge $defaults [lrange $line 3 end]]

    lassign [run_deck $name $values] status figures
    set problems {}
    dict for {key value} [expected $values] {
        compare $figures $key $value
    }
    if {$row ne "-" && ![llength $problems]} {
        set key [dict get $figure_of $row]
        set limits [row_limits [file join $root signoff primitives.toml] $row]
        set inside [within [dict get $figures $key] $limits]
        if {$inside != ($side eq "inside")} {
            lappend problems "$key [dict get $figures $key] is not $side row $row {$limits}"
        }
    }
    bench_verdict $name $status $problems
}

# Inputs that must stop ngspice and give no figure
foreach {name omit garble} {missing_cell 1 0 garbled_value 0 1} {
    lassign [run_deck $name $defaults $omit $garble] status figures
    set printed [dict keys $figures]
    if {!$status} {
        verdict $name "ngspice ended without an error"
    } else {
        verdict $name [expr {[llength $printed] ? "printed [join $printed {, }]" : ""}]
    }
}

#------------------------------------------------------------------------------
# Extracted array by hand
#------------------------------------------------------------------------------

# Capacitors of a flat extracted subcircuit as {a b farads}.  cap_cmim units
# take the SG13G2 Process Specification, section 2.12 MIM Capacitor:
# 1.5 fF/um2 of area and 40 aF/um of perimeter.  Every other line must be
# understood, or the netlist is refused.
proc extracted_caps {path cell} {
    set inside 0
    set caps {}
    set grounds {0}
    set ports {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            return [list $ports $caps $grounds]
        }
        switch -regexp -- $first {
            {^x} {
                if {[lindex $words 3] ne "cap_cmim"
                        || ![regexp {l=([0-9.]+)u} $line -> l] || ![regexp {w=([0-9.]+)u} $line -> w]} {
                    error "unexpected device line '$line'"
                }
                lappend caps [list [lindex $words 1] [lindex $words 2] \
                    [expr {1.5e-15 * $l * $w + 40e-18 * 2 * ($l + $w)}]]
            }
            {^c} {
                if {[llength $words] != 4 || [catch {reach::spice_value [lindex $words 3]} value]} {
                    error "unexpected capacitor line '$line'"
                }
                lappend caps [list {*}[lrange $words 1 2] $value]
            }
            {^r} {
                lassign [lrange $words 1 3] a b text
                if {[llength $words] != 4 || [catch {reach::spice_value $text} value]} {
                    error "unexpected resistor line '$line'"
                }
                if {$b eq "0" && $value < 1.0} {
                    lappend grounds $a
                } elseif {$value < 1e12} {
                    error "resistor '$line' is neither a tie nor an open"
                }
            }
            default {
                error "unexpected line '$line'"
            }
        }
    }
    error "no subcircuit $cell in $path"
}

# Capacitance at a driven set of nets, with a held set at ground and every
# other net floating; floating nets are solved by Gaussian elimination.
proc node_cap {caps driven held} {
    set floating {}
    foreach cap $caps {
        foreach net [lrange $cap 0 1] {
            if {$net ni $driven && $net ni $held && $net ni $floating} { lappend floating $net }
        }
    }
    set size [llength $floating]
    set matrix {}
    foreach net $floating {
        set row [lrepeat [expr {$size + 1}] 0.0]
        foreach cap $caps {
            lassign $cap a b c
            if {$a eq $b} continue
            foreach {self other} [list $a $b $b $a] {
                if {$self ne $net} continue
                lset row [lsearch $floating $net] [expr {[lindex $row [lsearch $floating $net]] + $c}]
                if {$other in $driven} {
                    lset row end [expr {[lindex $row end] + $c}]
                } elseif {$other in $floating} {
                    set j [lsearch $floating $other]
                    lset row $j [expr {[lindex $row $j] - $c}]
                }
            }
        }
        lappend matrix $row
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {$pivot == 0} { error "floating net [lindex $floating $i] has no capacitance" }
        for {set k 0} {$k < $size} {incr k} {
            if {$k == $i} continue
            set factor [expr {[lindex $matrix $k $i] / $pivot}]
            for {set j 0} {$j <= $size} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set voltage [dict create]
    foreach net $floating i [lsearch -all $floating *] {
        dict set voltage $net [expr {$size ? [lindex $matrix $i end] / [lindex $matrix $i $i] : 0}]
    }
    set total 0.0
    foreach cap $caps {
        lassign $cap a b c
        foreach {self other} [list $a $b $b $a] {
            if {$self ni $driven || $other in $driven} continue
            set v [expr {[dict exists $voltage $other] ? [dict get $voltage $other] : 0.0}]
            set total [expr {$total + $c * (1.0 - $v)}]
        }
    }
    return $total
}

proc hand_transfer {caps grounds side code} {
    set node [string toupper $side]
    set other [expr {$node eq "P" ? "Q" : "P"}]
    set driven [list $node]
    set held [concat $grounds [list VSS $other ${other}S0 ${other}S1 ${other}S2 ${other}S3]]
    foreach bit {0 1 2 3} {
        if {($code >> $bit) & 1} {
            lappend held ${node}S$bit
        } else {
            lappend driven ${node}S$bit
        }
    }
    return [expr {1e15 * [node_cap $caps $driven $held]}]
}

# The hand arithmetic itself on a stand-in, before it judges the extraction
set path [file join $work stand_in.spice]
set values [dict merge $defaults {gp3 3 mp 0.2 xp23 0.6 gp0 0.1}]
write_file $path [stand_in $values]
set problems {}
lassign [extracted_caps $path mim_trim] ports caps grounds
foreach code {0 7 8 15} {
    set hand [hand_transfer $caps $grounds p $code]
    set want [hand_cap $values p $code]
    if {![near $hand $want]} { lappend problems "code $code: $hand fF, expected $want fF" }
}
verdict hand_arithmetic [join $problems "; "]

foreach {name text} {
    hand_garbled_device "X1 P Q cap_cmim l=one w=1.15u"
    hand_unknown_line   "L1 P Q 1n"
} {
    write_file $path ".subckt mim_trim P Q VSS\n$text\n.ends\n"
    verdict $name [expr {[catch {extracted_caps $path mim_trim}] ? "" : "accepted '$text'"}]
}

# The bench's transfer at tt against the same sum over the extracted
# capacitances.  A tolerance of 1 % fails a factor of two and a swapped
# switch sense at any code of bit 3.
set extracted [file join $root build extracted mim_trim.spice]
set log [file join $root build signoff primitives.sim.mim_steps spec mim_steps tt run.log]
file delete $extracted $log
catch {exec signoff sim $config mim_steps --corner tt </dev/null 2>@1}
if {[catch {exec signoff extract $config mim_trim </dev/null 2>@1} output]} {
    verdict extracted_hand "signoff extract failed: [lindex [split $output \n] 0]"
} elseif {[catch {extracted_caps $extracted mim_trim} parsed]} {
    verdict extracted_hand "extracted netlist refused: $parsed"
} elseif {![file exists $log]} {
    verdict extracted_hand "'signoff sim $config mim_steps --corner tt' left no $log"
} else {
    lassign $parsed ports caps grounds
    set figures [figures_of [read_file $log]]
    set problems {}
    foreach side {p q} {
        foreach code {0 7 8 15} {
            if {![dict exists $figures $side${code}_ff]} {
                lappend problems "no $side${code}_ff in $log"
                continue
            }
            set value [dict get $figures $side${code}_ff]
            set hand [hand_transfer $caps $grounds $side $code]
            if {![agrees $value $hand 0.01]} {
                lappend problems [format "%s code %d: bench %.3f fF, hand %.3f fF" $side $code $value $hand]
            }
        }
    }
    verdict extracted_hand [join $problems "; "]
}
exit 0
