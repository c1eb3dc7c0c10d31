#------------------------------------------------------------------------------
# run.tcl: Icarus tests of the trim search
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set work [expr {[llength $argv] ? [lindex $argv 0] : "build/tests/rtl"}]
file mkdir $work

set machine {rtl/trim_search.v rtl/trim_decode.v}
set sources [list {*}$machine tests/rtl/comparator_model.v tests/rtl/trim_search_test.v]

# Name and iverilog options of each build of the testbench
set builds {
    votes1  {-P trim_search_test.VOTES=1}
    votes3  {-P trim_search_test.VOTES=3}
    votes15 {-P trim_search_test.VOTES=15}
    late    {-P trim_search_test.VOTES=1 -DLATE_CODE}
}

set passed 0
set failed 0

proc verdict {name problem} {
    if {$problem eq ""} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "fail: $name: $problem"
    }
}

# Status and output of a command, never an error
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc first_line {text} {
    return [lindex [split [string trim $text] \n] 0]
}

#------------------------------------------------------------------------------
# Testbench builds
#------------------------------------------------------------------------------

foreach {build options} $builds {
    set image [file join $work $build.vvp]
    file delete $image
    lassign [run iverilog -g2005 -Wall {*}$options -o $image {*}$sources] status output
    if {$status || [string trim $output] ne ""} {
        verdict ${build}_compile "iverilog: [first_line $output]"
        continue
    }

    lassign [run vvp -n $image] status output
    set log [file join $work $build.txt]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle

    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^(pass|fail): ([^:]+)(?:: (.*))?$} $line -> result name detail]} {
            incr cases
            verdict $name [expr {$result eq "pass" ? "" : $detail}]
        } elseif {[string match "# *" $line] && $line ne "# end of cases"} {
            puts $line
        }
    }
    if {$status} {
        verdict ${build}_run "vvp ended with an error; see $log"
    } elseif {$cases == 0} {
        verdict ${build}_run "no case printed; see $log"
    } elseif {[string first "# end of cases" $output] < 0} {
        verdict ${build}_run "stopped before the last case; see $log"
    }
}

#------------------------------------------------------------------------------
# Parameter guard and lint
#------------------------------------------------------------------------------

foreach {name votes words} {
    votes_even_refused 2 trim_search_votes_must_be_odd
    votes_zero_refused 0 trim_search_votes_must_be_odd
} {
    lassign [run iverilog -g2005 -P trim_search.VOTES=$votes -o [file join $work refused.vvp] \
        {*}$machine] status output
    set others {}
    foreach line [split $output \n] {
        if {[string match "*error:*" $line] && [string first $words $line] < 0} {
            lappend others $line
        }
    }
    if {!$status} {
        verdict $name "VOTES=$votes compiled"
    } elseif {[string first $words $output] < 0} {
        verdict $name "message lacks '$words': [first_line $output]"
    } elseif {[llength $others]} {
        verdict $name "another error as well: [lindex $others 0]"
    } else {
        verdict $name ""
    }
}

foreach votes {default 1 3 15} {
    set options [expr {$votes eq "default" ? {} : [list -GVOTES=$votes]}]
    lassign [run verilator --lint-only -Wall --Mdir [file join $work lint] --top-module trim_search \
        {*}$options {*}$machine] status output
    if {$status} {
        verdict lint_votes_$votes "verilator: [first_line $output]"
    } else {
        verdict lint_votes_$votes ""
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
