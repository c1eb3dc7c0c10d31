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

# The row as regions, halves and breaks, left to right
proc row_tokens {fingers} {
    set tokens {}
    foreach finger $fingers index [lsearch -all $fingers *] {
        if {$index == 0 || [dict get $finger break]} {
            lappend tokens | [dict get $finger left]
        }
        lappend tokens [dict get $finger half] [dict get $finger right]
    }
    lappend tokens |
    return $tokens
}

# Read from the right with the halves exchanged, the row is itself
proc mirror_problem {fingers} {
    set tokens [row_tokens $fingers]
    set image [lmap token [lreverse $tokens] {
        string map {a b b a} $token
    }]
    if {$image ne $tokens} {
        return "row [join $tokens { }] mirrors to [join $image { }]"
    }
    return ""
}

# Split sources: no plain source left, every region on the side of its
# half, every dummy on an island of its own
proc split_problem {fingers} {
    set tokens [row_tokens $fingers]
    set middle [expr {[llength $tokens] / 2}]
    foreach token $tokens index [lsearch -all $tokens *] {
        if {$token eq "s"} {
            return "a plain source region remains"
        }
        if {[string match s? $token]} {
            set side [expr {$index < $middle ? "a" : "b"}]
            if {[string index $token 1] ne $side} {
                return "region $token on the side of half $side"
            }
        }
    }
    foreach finger $fingers index [lsearch -all $fingers *] {
        if {$index == 0} continue
        set previous [lindex $fingers [expr {$index - 1}]]
        set dummy [expr {[dict get $finger half] eq "dummy"}]
        if {$dummy != ([dict get $previous half] eq "dummy") && ![dict get $finger break]} {
            return "finger $index shares diffusion across a dummy boundary"
        }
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

    # mirrored pair, common and split sources
    set name mirrored_rows
    if {[catch {reach::pair_rows mirrored 1} rows]} {
        verdict $name "refused: $rows"
    } else {
        verdict $name [expr {$rows eq {{a b}} ? "" : "rows {$rows}"}]
    }
    foreach dummies {1 2} {
        set name mirrored_dummies_$dummies
        if {[catch {reach::pair_fingers {a b} $dummies 0} fingers]} {
            verdict $name "refused: $fingers"
            continue
        }
        set problem [row_problem {a b} $fingers $dummies]
        if {$problem eq ""} { set problem [mirror_problem $fingers] }
        verdict $name $problem

        set name mirrored_split_dummies_$dummies
        if {[catch {reach::pair_split $fingers} split]} {
            verdict $name "refused: $split"
        } else {
            set problem [split_problem $split]
            if {$problem eq ""} { set problem [mirror_problem $split] }
            if {$problem eq "" && [dict get [lindex $split 0] left] ne "sa"} {
                set problem "first dummy on [dict get [lindex $split 0] left]"
            }
            verdict $name $problem
        }
    }

    # the row checks must see a row that is not mirrored
    set fingers [reach::pair_fingers {a b b a} 1 1]
    verdict mirror_check_abba [expr {[mirror_problem $fingers] eq "" ? "found abba mirrored" : ""}]
    set fingers [reach::pair_fingers {a b} 1 0]
    verdict split_check_plain [expr {[split_problem $fingers] eq "" ? "found plain sources split" : ""}]

    # refusals
    foreach {name command words} {
        mirrored_two_fingers   {reach::pair_rows mirrored 2}                         "one finger a half, not 2"
        rows_garbled           {reach::pair_rows spiral 2}                           "no rows for the pattern 'spiral'"
        split_shared_source    {reach::pair_split [reach::pair_fingers {a a b b} 1 0]} "shared by halves a and b"
        split_dummies_only     {reach::pair_split [reach::pair_fingers {} 2 0]}      "no source to split"
    } {
        if {![catch $command message]} {
            verdict $name "accepted {$command}"
        } elseif {![string match "pair: *$words*" $message]} {
            verdict $name "message '$message'"
        } else {
            verdict $name ""
        }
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
