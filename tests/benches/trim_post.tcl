#------------------------------------------------------------------------------
# trim_post.tcl: trim step post script on written trip points
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests trim_post]
file mkdir $work

# Trip points of an ideal trim with lsb in mV and the trip of code zero at
# base; changes maps a signed code to its own trip point.
proc trips {lsb {base 0.0} {changes {}}} {
    set result [dict create]
    foreach code {0 1 2 3 4 7 8 15} {
        dict set result $code [expr {$base - $lsb * $code}]
        dict set result -$code [expr {$base + $lsb * $code}]
    }
    return [dict merge $result $changes]
}

proc write_log {name values {extra ""}} {
    global work
    set path [file join $work $name.log]
    set handle [open $path w]
    puts $handle "Circuit: * trim test $name"
    dict for {code value} $values {
        puts $handle "trip at code $code: $value mV"
    }
    puts -nonewline $handle $extra
    close $handle
    return $path
}

proc run_post {path} {
    global root
    set status [catch {exec python3 [file join $root benches trim_post.py] $path 2>@1} output]
    return [list $status [figures_of $output {^(\w+) = (\S+)$}] $output]
}

# Each case: name, trip points, expected figures
proc expect {name values wanted} {
    lassign [run_post [write_log $name $values]] status figures output
    set problems {}
    if {$status} {
        lappend problems "post failed: [string trim $output]"
    }
    dict for {key value} $wanted {
        compare $figures $key $value
    }
    verdict $name [join $problems {; }]
}

proc refuse {name path words} {
    lassign [run_post $path] status figures output
    if {!$status} {
        verdict $name "accepted: [string trim $output]"
    } elseif {[dict size $figures]} {
        verdict $name "printed figures: $figures"
    } elseif {[string first $words $output] < 0} {
        verdict $name "message '[string trim $output]' lacks '$words'"
    } else {
        verdict $name ""
    }
}

#------------------------------------------------------------------------------
# Cases with a known answer
#------------------------------------------------------------------------------

expect ideal [trips 2.0 0.3] {step_max_mv 2.0 dnl_lsb 0.0 range_mv 30.0 lsb_p_mv 2.0 weight_p3_mv 16.0}

# a larger carry step on one side, then on the other
expect carry_p [trips 2.0 0.0 {8 -16.6 15 -30.6}] {step_max_mv 2.6}
expect carry_n [trips 2.0 0.0 {-8 16.6 -15 30.6}] {step_max_mv 2.6}

# the largest step found early, then late
expect first_step_large [trips 2.0 0.0 {1 -2.7}] {step_max_mv 2.7}
expect last_step_large  [trips 2.0 0.0 {3 -5.5 4 -8.6}] {step_max_mv 3.1}

# a step back, which the DNL shows below -1
expect step_back [trips 2.0 0.0 {8 -13.0}] {step_max_mv 2.0 dnl_lsb -1.5}
expect dnl_low  [trips 2.0 0.0 {2 -3.4 3 -5.4}] {dnl_lsb -0.3}
expect dnl_high [trips 2.0 0.0 {-2 4.6 -3 6.6}] {dnl_lsb 0.3}

# range is the smaller side
expect range_p_smaller [trips 2.0 0.0 {15 -28.0}] {range_mv 28.0}
expect range_n_smaller [trips 2.0 0.0 {-15 27.0}] {range_mv 27.0}

#------------------------------------------------------------------------------
# Inputs that must be refused
#------------------------------------------------------------------------------

refuse missing_file [file join $work absent.log] "does not exist"
refuse missing_code [write_log missing_code [dict remove [trips 2.0] -7]] "no trip point for code -7"
refuse garbled_value [write_log garbled_value [dict replace [trips 2.0] 4 "-8.o"]] "cannot read"
refuse nan_value [write_log nan_value [dict replace [trips 2.0] 4 nan]] "cannot read"
refuse wrong_direction [write_log wrong_direction [trips -2.0]] "wrong way"
