#------------------------------------------------------------------------------
# run.tcl: own tests, sign-off runs and the closing count
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Each test prints one line a case: pass, fail or miss (a listed weakness).
set tests {
    pair_parameters   {magic tests/generators/pair_parameters.tcl}
    ring_parameters   {magic tests/generators/ring_parameters.tcl}
    pair_fingers      {tclsh tests/generators/pair_fingers.tcl}
    schematic         {tclsh tests/generators/schematic.tcl}
    cell_sizes        {tclsh tests/generators/cell_sizes.tcl}
    place_helpers     {tclsh tests/generators/place_helpers.tcl}
    route             {tclsh tests/generators/route.tcl}
    balance           {tclsh tests/benches/balance.tcl}
    gate_drain        {tclsh tests/benches/gate_drain.tcl}
    mirror_parameters {magic tests/generators/mirror_parameters.tcl}
    mirror_ratio      {tclsh tests/benches/mirror_ratio.tcl}
    mismatch          {tclsh tests/benches/mismatch.tcl}
    mim_parameters    {magic tests/generators/mim_parameters.tcl}
    logic_cells       {magic tests/generators/logic_row.tcl}
    mim_unit          {tclsh tests/benches/mim_unit.tcl}
    mim_steps         {tclsh tests/benches/mim_steps.tcl}
    bench_clock       {tclsh tests/benches/bench_clock.tcl}
    comparator        {tclsh tests/benches/comparator.tcl}
    trim_post         {tclsh tests/benches/trim_post.tcl}
    dnl_sweep         {tclsh tests/benches/dnl_sweep.tcl}
    wiring_estimate   {tclsh tests/benches/wiring_estimate.tcl}
    wire_capacitance  {tclsh tests/benches/wire_capacitance.tcl}
    trim_search       {tclsh tests/rtl/run.tcl}
    guard_ring        {tclsh tests/checks/guard_ring.tcl}
    rings             {make -s check-rings}
}

set passed 0
set failed 0
set misses {}
file mkdir build/tests

proc command_line {words} {
    if {[lindex $words 0] ne "magic"} {
        return $words
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [list magic -dnull -noconsole -rcfile \
        $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc {*}[lrange $words 1 end]]
}

proc failure {text} {
    incr ::failed
    puts "FAIL  $text"
}

#------------------------------------------------------------------------------
# Own tests
#------------------------------------------------------------------------------

foreach {name words} $tests {
    set log build/tests/$name.txt
    set status [catch {exec {*}[command_line $words] </dev/null >$log 2>@1} message]
    if {$status && ![file exists $log]} {
        failure "$name: could not run: $message"
        continue
    }
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle

    set cases 0
    set failures 0
    foreach line $lines {
        if {![regexp {^(pass|fail|miss): ([^:]+)(?:: (.*))?$} $line -> verdict case detail]} continue
        incr cases
        switch $verdict {
            pass { incr passed }
            fail { failure "$name/$case: $detail"; incr failures }
            miss { lappend misses "$name/$case: $detail" }
        }
    }

    # A test that exits non-zero because of its own failed cases is not
    # counted a second time.
    if {$status && $failures == 0} {
        failure "$name: ended with an error ([string trim $message]); see $log"
    } elseif {$cases == 0} {
        failure "$name: printed no case; see $log"
    } else {
        puts "ran   $name: $cases cases"
    }
}

#------------------------------------------------------------------------------
# Sign-off
#------------------------------------------------------------------------------

foreach config $argv {
    puts "\n== signoff run $config"
    set status [catch {exec signoff run $config </dev/null 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN) } $last]} {
        incr passed
    } else {
        failure "signoff run $config: $last"
    }
}

puts "\n== signoff/pending"
if {[catch {open signoff/pending} handle]} {
    failure "signoff/pending cannot be read"
} else {
    puts [string trimright [read $handle]]
    close $handle
}

if {[llength $misses]} {
    puts "\n== listed misses (counted in neither column)"
    foreach miss $misses { puts "miss  $miss" }
}

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
