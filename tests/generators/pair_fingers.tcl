#------------------------------------------------------------------------------
# pair_fingers.tcl: finger order and diffusion sharing of pairs
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

#------------------------------------------------------------------------------
# Checks of one row
#------------------------------------------------------------------------------

# Dummies at both ends, each on source at both sides
proc dummy_problem {fingers dummies} {
    set count [llength $fingers]
    foreach finger $fingers index [lsearch -all $fingers *] {
        set end [expr {$index < $dummies || $index >= $count - $dummies}]
        set dummy [expr {[dict get $finger half] eq "dummy"}]
        if {$end != $dummy} {
            return "finger $index is [dict get $finger half]"
        }
        if {$dummy && ([dict get $finger left] ne "s" || [dict get $finger right] ne "s")} {
            return "dummy $index has [dict get $finger left] and [dict get $finger right]"
        }
    }
    return ""
}

# Neighbours without a break share one region
proc shared_problem {fingers} {
    set previous ""
    foreach finger $fingers index [lsearch -all $fingers *] {
        if {$previous ne "" && ![dict get $finger break]
                && [dict get $previous right] ne [dict get $finger left]} {
            return "finger $index has [dict get $finger left] after [dict get $previous right]"
        }
        set previous $finger
    }
    return ""
}

# Every active finger has one source and its own drain
proc drain_problem {fingers} {
    foreach finger $fingers index [lsearch -all $fingers *] {
        set half [dict get $finger half]
        if {$half eq "dummy"} continue
        set sides [lsort [list [dict get $finger left] [dict get $finger right]]]
        if {$sides ne [lsort [list s d$half]]} {
            return "finger $index of half $half sits between [join $sides { and }]"
        }
    }
    return ""
}

# Drain regions as {net fingers} after joining unbroken neighbours
proc drain_regions {fingers} {
    set regions {}
    foreach finger $fingers index [lsearch -all $fingers *] {
        if {$index == 0 || [dict get $finger break]} {
            lappend regions [list [dict get $finger left] 1]
        } else {
            lset regions end 1 [expr {[lindex $regions end 1] + 1}]
        }
        lappend regions [list [dict get $finger right] 1]
    }
    return [lsearch -all -inline -glob $regions d*]
}

# All row checks in turn
proc row_problem {row fingers dummies} {
    set halves [lmap finger $fingers {
        set half [dict get $finger half]
        if {$half eq "dummy"} continue
        set half
    }]
    if {$halves ne $row} {
        return "active fingers [join $halves {}] differ from the row [join $row {}]"
    }
    foreach check {dummy shared drain} {
        set arguments [list $fingers]
        if {$check eq "dummy"} { lappend arguments $dummies }
        set problem [${check}_problem {*}$arguments]
        if {$problem ne ""} {
            return "$check: $problem"
        }
    }
    if {[dict get [lindex $fingers end] right] ne "s"} {
        return "row ends on [dict get [lindex $fingers end] right]"
    }
    return ""
}

#------------------------------------------------------------------------------
# Checks of the whole pair
#------------------------------------------------------------------------------

proc pair_problem {pattern count dummies} {
    set edges [expr {$pattern eq "interdigitated" && $count % 4 != 0}]
    set rows [reach::pair_rows $pattern $count]
    set expected [expr {$pattern eq "interdigitated" ? 1 : 2}]
    if {[llength $rows] != $expected} {
        return "[llength $rows] rows"
    }

    set sums    [dict create a 0 b 0]
    set totals  [dict create a 0 b 0]
    set tallies [dict create a,1 0 a,2 0 b,1 0 b,2 0]
    foreach row $rows {
        if {[catch {reach::pair_fingers $row $dummies $edges} fingers]} {
            return "row [join $row {}]: $fingers"
        }
        set problem [row_problem $row $fingers $dummies]
        if {$problem ne ""} {
            return "row [join $row {}]: $problem"
        }

        # fingers per half
        foreach half {a b} {
            set found [llength [lsearch -all $row $half]]
            if {$pattern eq "commoncentroid" && $found != $count} {
                return "row [join $row {}] has $found fingers of half $half"
            }
            dict incr totals $half $found
        }

        foreach half $row index [lsearch -all $row *] {
            dict incr sums $half $index
        }
        foreach region [drain_regions $fingers] {
            lassign $region net neighbours
            dict incr tallies [string index $net 1],$neighbours
        }
    }

    foreach half {a b} {
        if {[dict get $totals $half] != $count * [llength $rows]} {
            return "half $half has [dict get $totals $half] fingers in all"
        }
    }

    # centroids, compared without division
    if {[dict get $sums a] * [dict get $totals b] != [dict get $sums b] * [dict get $totals a]} {
        return "centroid: index sums [dict get $sums a] and [dict get $sums b]"
    }

    if {[dict size $tallies] != 4} {
        return "drain symmetry: drain regions beside [dict keys $tallies] fingers"
    }
    foreach neighbours {1 2} {
        if {[dict get $tallies a,$neighbours] != [dict get $tallies b,$neighbours]} {
            return "drain symmetry: [dict get $tallies a,$neighbours] da and\
                [dict get $tallies b,$neighbours] db regions beside $neighbours fingers"
        }
    }
    return ""
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

set status [catch {
    set root [file join [file dirname [info script]] .. ..]
    if {[catch {
        source [file join $root mag lib common.tcl]
        source [file join $root mag lib pair.tcl]
    } message]} {
        verdict source_without_magic $message
        exit 1
    }
    verdict source_without_magic ""

    # pattern and fingers per half
    foreach {pattern count} {
        interdigitated  2
        interdigitated  4
        interdigitated  6
        interdigitated  8
        commoncentroid  1
        commoncentroid  2
        commoncentroid  3
        commoncentroid  4
    } {
        foreach dummies {1 2} {
            set name ${pattern}_${count}_dummies_$dummies
            if {[catch {pair_problem $pattern $count $dummies} problem]} {
                set problem "error: $problem"
            }
            verdict $name $problem
        }
    }

    # A run of two after a first run, with edges set, starts on its drain
    # and so ends on it, which must be refused.
    set name ends_on_drain
    if {![catch {reach::pair_fingers {a b b} 0 1} message]} {
        verdict $name "accepted the row abb with edges"
    } elseif {![string match "pair: *ends on a drain*" $message]} {
        verdict $name "message '$message'"
    } else {
        verdict $name ""
    }

    # single finger
    set name single_finger
    if {[catch {reach::pair_fingers {a} 1 0} fingers]} {
        verdict $name "refused: $fingers"
    } else {
        verdict $name [row_problem {a} $fingers 1]
    }
} message]
if {$status} {
    puts stderr "error: $message"
    exit 1
}
exit 0
