#------------------------------------------------------------------------------
# bench_clock.tcl: self-timed bench clock against written timing
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests bench_clock]
file mkdir $work

# Stand-in decision: SETTLED rises a delay after each rising clock edge and
# falls a delay after each falling one (none if the delay is 0).
proc run_clock {name settle clear {reset ""} {garble 0}} {
    global root work
    set library [file join $root benches bench_clock.spice]
    set options [expr {$reset eq "" ? "" : " reset=$reset"}]
    set deck "* bench clock test $name\n.include $library\n"
    if {$garble} {
        append deck "Xtiming settled clock_d stalled_d bench_clock vdd=onetwo\n"
    } else {
        append deck "Xtiming settled clock_d stalled_d bench_clock vdd=1.2$options\n"
    }
    append deck "Aanalog \[clock_d stalled_d\] \[clock stalled\] to_analog\n"
    append deck ".model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1p t_fall=1p)\n"
    if {$settle > 0} {
        append deck "Aup     clock_d settled_d settle\n"
        append deck ".model settle d_buffer(rise_delay=${settle}n fall_delay=${clear}n)\n"
        append deck "Aback   \[settled_d\] \[settled\] to_analog\n"
    } else {
        append deck "Vsettled settled 0 0\n"
    }
    append deck ".control\ntran 10p 60n\n"
    foreach {key edge count} {rise1 rise 1 fall1 fall 1 rise2 rise 2 fall2 fall 2 rise3 rise 3} {
        append deck "meas tran $key when v(clock)=0.6 $edge=$count\n"
    }
    append deck "meas tran stall find v(stalled) at=59n\n.endc\n.end\n"
    set path [file join $work $name.sp]
    write_file $path $deck
    set status [catch {exec ngspice -b $path </dev/null 2>@1} output]
    return [list $status [figures_of $output {^(\w+)\s+=\s+([-+0-9.eE]+)}]]
}

# Edges in ns, each within 30 ps of gate and bridge delays.  The first rise
# comes where the start ramp crosses half of VDD, each fall 0.1 ns after
# SETTLED or 10 ns after the rise, and each later rise RESET (3.5 ns unless
# given) after the fall or once SETTLED has cleared.
proc check_edges {name status figures expected stalled} {
    set problems {}
    foreach key {rise1 fall1 rise2 fall2 rise3} value $expected {
        if {![dict exists $figures $key]} {
            lappend problems "no $key"
        } elseif {abs(1e9 * [dict get $figures $key] - $value) > 0.03} {
            lappend problems [format "%s at %.3f ns, expected %.3f" $key \
                [expr {1e9 * [dict get $figures $key]}] $value]
        }
    }
    if {![dict exists $figures stall]} {
        lappend problems "no stall"
    } elseif {([dict get $figures stall] > 0.6) != $stalled} {
        lappend problems "stalled reads [dict get $figures stall], expected $stalled"
    }
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# settle and clear delays in ns, reset, expected edges, stalled
set cases {
    clock_settled       1.3   1.0  ""   {1.98 3.38 6.88 8.28 11.78}     0
    clock_reset_given   1.3   1.0  5n   {1.98 3.38 8.38 9.78 14.78}     0
    clock_just_in_time  9.89  1.0  ""   {1.98 11.97 15.47 25.46 28.96}  0
    clock_late_clear    1.3   4.5  ""   {1.98 3.38 7.88 9.28 13.78}     0
    clock_just_too_late 9.91  1.0  ""   {1.98 11.98 15.48 25.48 28.98}  1
    clock_never         0     0    ""   {1.98 11.98 15.48 25.48 28.98}  1
}
foreach {name settle clear reset expected stalled} $cases {
    lassign [run_clock $name $settle $clear $reset] status figures
    check_edges $name $status $figures $expected $stalled
}

# A garbled parameter must stop ngspice and give no edge.
lassign [run_clock clock_garbled 1.3 1.0 "" 1] status figures
verdict clock_garbled [expr {$status && ![dict exists $figures fall1] ? "" : "ran with a garbled supply"}]
exit 0
