#------------------------------------------------------------------------------
# trim_post.tcl: trim step post script on written trip points
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests trim_post]
file mkdir $work

# Trip points of an ideal trim with lsb in mV and the trip of code zero at
# base; changes maps a signed code to its own trip point.  With sweep set,
# every code is given.
proc trips {lsb {base 0.0} {changes {}} {sweep 0}} {
    set result [dict create]
    set codes [expr {$sweep ? {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} : {0 1 2 3 4 7 8 15}}]
    foreach code $codes {
        dict set result $code [expr {$base - $lsb * $code}]
        dict set result -$code [expr {$base + $lsb * $code}]
    }
    if {!$sweep} {
        dict set result -9 [expr {$base + $lsb * 9}]
    }
    return [dict merge $result $changes]
}

# Search lines: injected level in mV and the code found.  The default is
# a right search from half-way between the trip points of +7 and +8 and of
# -8 and -9, with steps of 2 mV.
proc search {injected code} {
    return "search from $injected mV: code $code\n"
}

set searches "[search -15.0 7][search 17.0 -8]"

proc write_log {name values {extra ""}} {
    global work searches
    if {$extra eq ""} {
        set extra $searches
    }
    set path [file join $work $name.log]
    set handle [open $path w]
    puts $handle "Circuit: * trim test $name"
    dict for {code value} $values {
        puts $handle "trip at code $code: $value mV"
    }
    puts -nonewline $handle [subst -nocommands -novariables $extra]
    close $handle
    return $path
}

proc run_post {path} {
    global root
    set status [catch {exec python3 [file join $root benches trim_post.py] $path 2>@1} output]
    return [list $status [figures_of $output {^(\w+) = (\S+)$}] $output]
}

# Each case: name, trip points, expected figures
proc expect {name values wanted {extra ""}} {
    lassign [run_post [write_log $name $values $extra]] status figures output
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

# A search that cannot be judged leaves out its figure alone, with a note
# that does not read as an error, since that would void the run.
proc no_search {name path words} {
    lassign [run_post $path] status figures output
    if {$status} {
        verdict $name "post failed: [string trim $output]"
    } elseif {[regexp -line -nocase {^\s*error} $output]} {
        verdict $name "printed an error line: [string trim $output]"
    } elseif {[dict exists $figures search_error_lsb]} {
        verdict $name "printed search_error_lsb = [dict get $figures search_error_lsb]"
    } elseif {![dict exists $figures dnl_lsb]} {
        verdict $name "no dnl_lsb"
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
expect ideal_search [trips 2.0] {search_error_lsb 0 search_code_p 7 search_code_n -8}

# a larger carry step on one side, then on the other
expect carry_p [trips 2.0 0.0 {8 -16.6 15 -30.6}] {step_max_mv 2.6}
expect carry_n [trips 2.0 0.0 {-8 16.6 -15 30.6}] {step_max_mv 2.6}

# the largest step found early, then late
expect first_step_large [trips 2.0 0.0 {1 -2.7}] {step_max_mv 2.7}
expect last_step_large  [trips 2.0 0.0 {3 -5.5 4 -8.6}] {step_max_mv 3.1}

# a step back, which the DNL shows below -1
expect step_back [trips 2.0 0.0 {8 -13.0}] {step_max_mv 2.0 dnl_lsb -1.5} "[search -1.0 0][search 17.0 -8]"
expect dnl_low  [trips 2.0 0.0 {2 -3.4 3 -5.4}] {dnl_lsb -0.3}
expect dnl_high [trips 2.0 0.0 {-2 4.6 -3 6.6}] {dnl_lsb 0.3}

# range is the smaller side
expect range_p_smaller [trips 2.0 0.0 {15 -28.0}] {range_mv 28.0}
expect range_n_smaller [trips 2.0 0.0 {-15 27.0}] {range_mv 27.0}

# search error: the worse side, first on one side, then on the other, and a
# search that ends two codes short, which is just past the 1 LSB limit
expect search_p_worse [trips 2.0] {search_error_lsb 1} "[search -15.0 6][search 17.0 -8]"
expect search_n_worse [trips 2.0] {search_error_lsb 2} "[search -15.0 7][search 17.0 -6]"
expect search_short   [trips 2.0] {search_error_lsb 2} "[search -15.0 5][search 17.0 -8]"

# the side is taken from the injection, not the code found, so an inverted
# search reads against the right step
expect search_inverted [trips 2.0] {search_error_lsb 22 search_code_p -15} "[search -15.0 -15][search 17.0 -8]"

# an injection just inside either end of its step
expect search_step_low  [trips 2.0] {search_error_lsb 0} "[search -14.0 7][search 17.0 -8]"
expect search_step_high [trips 2.0] {search_error_lsb 0} "[search -15.99 7][search 17.0 -8]"

# sweep of every code: the worst step of all, on either side
expect sweep_ideal [trips 2.0 0.0 {} 1] {dnl_sweep_lsb 0.0 step_sweep_max_mv 2.0 dnl_lsb 0.0} {}
expect sweep_p_worse [trips 2.0 0.0 {5 -10.8} 1] {dnl_sweep_lsb 0.4 step_sweep_max_mv 2.8 dnl_lsb 0.0} {}
expect sweep_n_worse [trips 2.0 0.0 {-12 22.8 -13 25.4} 1] {dnl_sweep_lsb -0.6 step_sweep_max_mv 2.6 dnl_lsb 0.0} {}

#------------------------------------------------------------------------------
# Inputs that must be refused
#------------------------------------------------------------------------------

refuse missing_file [file join $work absent.log] "does not exist"
refuse missing_code [write_log missing_code [dict remove [trips 2.0] -7]] "no trip point for code -7"
refuse garbled_value [write_log garbled_value [dict replace [trips 2.0] 4 "-8.o"]] "cannot read"
refuse nan_value [write_log nan_value [dict replace [trips 2.0] 4 nan]] "cannot read"
refuse wrong_direction [write_log wrong_direction [trips -2.0]] "wrong way"
refuse trip_beyond [write_log trip_beyond [dict replace [trips 2.0] 4 "beyond -8.0"]] "end of the whole search range"
no_search no_search_n [write_log no_search_n [trips 2.0] [search -15.0 7]] "no search from the n side"
no_search no_search_p [write_log no_search_p [trips 2.0] [search 17.0 -8]] "no search from the p side"
no_search two_searches_p [write_log two_searches_p [trips 2.0] "[search -15.0 7][search -3.0 1]"] "two searches"
refuse garbled_search [write_log garbled_search [trips 2.0] "[search -15.o 7][search 17.0 -8]"] "cannot read"
refuse garbled_search_code [write_log garbled_search_code [trips 2.0] "search from -15.0 mV: code seven\n[search 17.0 -8]"] "cannot read"
no_search unmeasured_step [write_log unmeasured_step [trips 2.0] "[search -11.0 5][search 17.0 -8]"] "no measured step encloses"

# a doubled LSB makes step 7 to 8 flat: the search cannot be judged, and
# the DNL shows the fault
no_search flat_step [write_log flat_step [trips 2.0 0.0 {7 -16.0}] "[search -16.0 7][search 17.0 -8]"] "no measured step encloses"
