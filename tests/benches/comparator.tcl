#------------------------------------------------------------------------------
# comparator.tcl: comparator benches on a behavioural stand-in
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests comparator]
file mkdir $work

# Bench conditions
set vdd    1.2
set vcm    0.6
set edge   0.1e-9
set source 330.0
set clock  3.84e6

# Stand-in values: offset and trim step in mV, delays in ns at codes 0, +15
# and -15, kicks in fF (INP rise, INP fall, INN rise, INN fall), load in
# ohm (0 for none), phase and per-code currents in uA, a capacitor in fF
# that is charged from VDD while CLK is high and emptied while it is low,
# and whether the inverter outputs XAN and XBN ever show a decision.
set defaults {
    offset   0
    step     2
    rise     {1 1 1}
    fall     {1 1 1}
    reset    hold
    kick     {0 0 0 0}
    load     0
    idle     0
    active   0
    per_code 0
    switched 0
    decides  1
}

#------------------------------------------------------------------------------
# Stand-in and deck
#------------------------------------------------------------------------------

# Delay by trim code, in the order the decision bench visits the codes
proc by_code {delays} {
    lassign $delays zero plus minus
    return "(v(code,VSS) > 0.5 ? ${plus}n : (v(code,VSS) < -0.5 ? ${minus}n : ${zero}n))"
}

# A master-slave sample of v(INP,INN) against the trimmed trip point sets
# the target of OUT at each rising CLK edge.  OUT follows its target
# exponentially, with the time constant that puts the 50 % point one delay
# after the edge.  The kick sources scale the current of a 1 pF capacitor
# on CLK, so 1 fF of kick is a 1 fF coupling on that edge.
proc stand_in {values garble} {
    dict with values {}
    set half "v(half,VSS)"
    set ramp [expr {$garble ? "onep" : "1p"}]
    set text ".subckt comparator VDD VSS CLK INP INN TRIMP3 TRIMP2 TRIMP1 TRIMP0\
        TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 OUT OUTB\n"
    append text "Bhalf   half   VSS V = v(VDD,VSS) / 2\n"
    set weights {}
    foreach side {P Q} sign {+ -} {
        foreach bit {3 2 1 0} {
            append weights " $sign [expr {1 << $bit}] * (v(TRIM$side$bit,VSS) > $half)"
        }
    }
    append text "Bcode   code   VSS V =$weights\n"
    append text "Bdecide decide VSS V = v(INP,INN) > ${offset}m - ${step}m * v(code,VSS) ? 1 : 0\n"

    # sample and hold
    append text "Bmaster VSS master I = v(CLK,VSS) < $half ? v(decide,master) : 0\n"
    append text "Cmaster master VSS 1p\nRmaster master VSS 1T\n"
    append text "Bslave  VSS slave  I = v(CLK,VSS) > $half ? v(master,slave) : 0\n"
    append text "Cslave  slave  VSS 1p\nRslave  slave  VSS 1T\n"
    append text "Btarget target VSS V = v(slave,VSS) > 0.5 ? 1 : 0\n"

    # inverter outputs, both high in reset and one low from the rising edge
    set shows [expr {$decides ? "(v(CLK,VSS) > $half)" : "0"}]
    append text "Bxan    xan  VSS V = v(VDD,VSS) * (1 - $shows * (v(slave,VSS) < 0.5))\n"
    append text "Bxbn    xbn  VSS V = v(VDD,VSS) * (1 - $shows * (v(slave,VSS) > 0.5))\n"

    # delayed output
    append text "Bramp   VSS ramp I = 0.693147 * 1p * v(target,ramp) /\
        (v(target,ramp) > 0 ? [by_code $rise] : [by_code $fall])\n"
    append text "Cramp   ramp VSS $ramp\n"
    set shown "v(ramp,VSS)"
    switch $reset {
        low  { set shown "v(ramp,VSS) * (v(CLK,VSS) > $half)" }
        high { set shown "1 - (1 - v(ramp,VSS)) * (v(CLK,VSS) > $half)" }
    }
    append text "Bout    OUT  VSS V = v(VDD,VSS) * ($shown)\n"
    append text "Boutb   OUTB VSS V = v(VDD,OUT)\n"

    # kickback
    lassign [lmap value $kick {expr {$value / 1000.0}}] rise_p fall_p rise_n fall_n
    append text "Csense  CLK sense 1p\nVsense  sense VSS 0\n"
    append text "Bkickp  VSS INP I = $rise_p * max(i(Vsense), 0) - $fall_p * max(-i(Vsense), 0)\n"
    append text "Bkickn  VSS INN I = $rise_n * max(i(Vsense), 0) - $fall_n * max(-i(Vsense), 0)\n"

    # supply current
    if {$load > 0} {
        append text "Rload   VDD VSS $load\n"
    }
    append text "Bsupply VDD VSS I = ${idle}u + [expr {$active - $idle}]u * v(CLK,VSS) / v(VDD,VSS)\
        + ${per_code}u * v(code,VSS)\n"

    # The switched capacitor is steered by the clock level, not a threshold,
    # because a current that steps between time points is averaged wrongly.
    if {$switched > 0} {
        append text "Bfill   VDD bucket I = v(CLK,VSS) / v(VDD,VSS) * v(VDD,bucket) / 10k\n"
        append text "Bempty  bucket VSS I = (1 - v(CLK,VSS) / v(VDD,VSS)) * v(bucket,VSS) / 10k\n"
        append text "Cbucket bucket VSS ${switched}f\n"
    }
    return "$text.ends\n"
}

# Deck: the parameters signoff would give and the stand-in.  Every value
# is read as a figure, so a garbled one shows in the verdict.
proc run_deck {name bench values {omit 0} {garble 0} {pattern {^([-\w]+) = (\S+)\s*$}} {changes {}}} {
    global vdd vcm defaults
    set deck "* comparator test $name\n.param vdd=$vdd vcm=$vcm\n"
    if {!$omit} {
        append deck [stand_in [dict merge $defaults $values] $garble]
    }
    return [run_bench $name $deck $bench $pattern $changes]
}

# One figure against its hand value, within an absolute plus a relative
# allowance
proc check {figures key expected absolute relative} {
    upvar problems problems
    if {![dict exists $figures $key]} {
        lappend problems "no $key"
        return
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} {
        lappend problems "$key reads '$value'"
    } elseif {abs($value - $expected) > $absolute + $relative * abs($expected)} {
        lappend problems [format "%s %s, expected %.5g" $key $value $expected]
    }
}

proc max_of {values} {
    return [tcl::mathfunc::max {*}$values]
}

#------------------------------------------------------------------------------
# Offset
#------------------------------------------------------------------------------

# The first search ends within 0.25 mV of the trip point over +-16 mV, and
# within 0.125 mV over +-32 mV when it ends on an edge of the first window.
# The trim search then takes the largest magnitude that keeps the sign of
# the offset, and the second search finds what is left within 0.125 mV,
# over -0.5 mV to 3.5 mV on the side of the offset and then over +-8 mV.
proc search_code {offset step} {
    if {$offset == 0} { return 0 }
    set magnitude [expr {min(15, int(ceil(abs($offset) / $step)) - 1)}]
    if {abs($offset) - $step * $magnitude <= 0} { incr magnitude -1 }
    return [expr {$offset > 0 ? $magnitude : -$magnitude}]
}

set offset_cases {
    offset_zero          0      5
    offset_positive      12.3   5
    offset_negative      -7.7   5
    offset_one_step      5.2    5
    offset_range_edge    -31.7  2.0
    offset_inside_high   31.7   2.5
    offset_inside_low    -31.7  2.5
    offset_first_wide    20.3   3
    offset_second_wide   9.6    5
    offset_second_below  -9.6   5
    offset_first_edge    15.9   5
}
foreach {name offset step} $offset_cases {
    lassign [run_deck $name offset [dict create offset $offset step $step]] status figures
    set problems {}
    set code [search_code $offset $step]
    check $figures vos_mv $offset 0.2501 0
    check $figures trim_code $code 0 0
    check $figures vos_trimmed_mv [expr {$offset - $step * $code}] 0.1251 0
    bench_verdict $name $status $problems
}

# A trip point past either window must not come back as a figure: before
# the search, or after a search that the trim range cannot bring inside.
foreach {name offset step} {offset_outside_high 32.2 5 offset_outside_low -32.2 5 offset_trimmed_outside 30 1} {
    lassign [run_deck $name offset [dict create offset $offset step $step]] status figures
    set problem ""
    foreach key {vos_mv trim_code vos_trimmed_mv} {
        if {[dict exists $figures $key]} {
            lappend problem "printed $key = [dict get $figures $key] for a trip point at $offset mV"
        }
    }
    verdict $name [join $problem "; "]
}

#------------------------------------------------------------------------------
# Decision time
#------------------------------------------------------------------------------

# offset, step, then rise and fall delays at codes 0, +15 and -15
set decision_cases {
    decision_even           5   2  {1.0 1.0 1.0}  {1.0 1.0 1.0}
    decision_rise_slower    5   2  {1.6 1.6 1.6}  {0.8 0.8 0.8}
    decision_fall_slower    5   2  {0.8 0.8 0.8}  {1.6 1.6 1.6}
    decision_first_code     -8  3  {2.0 1.2 1.0}  {1.1 0.9 1.3}
    decision_middle_code    -8  3  {1.0 1.3 1.1}  {1.2 2.2 0.9}
    decision_last_code      12  1  {1.1 1.0 2.4}  {0.9 1.2 1.4}
    decision_last_fall      12  1  {1.1 1.0 1.2}  {0.9 1.3 2.6}
}
foreach {name offset step rise fall} $decision_cases {
    set values [dict create offset $offset step $step rise $rise fall $fall]
    lassign [run_deck $name decision $values] status figures
    set problems {}
    foreach code {0 15 -15} label {0 p15 n15} r $rise f $fall {
        check $figures trip_code${label}_mv [expr {$offset - $step * $code}] 0.0626 0
        check $figures t_rise_code${label}_ns $r 0.01 0.01
        check $figures t_fall_code${label}_ns $f 0.01 0.01
    }
    check $figures hold_errors 0 0 0
    check $figures t_decision_ns [max_of [concat $rise $fall]] 0.01 0.01
    bench_verdict $name $status $problems
}

# OUT reset with CLK, and a trip point past the +-64 mV search at code -15
set refused_cases {
    decision_reset_low   {offset 5 reset low}
    decision_reset_high  {offset 5 reset high}
    decision_trip_beyond {offset 36 step 2}
}
foreach {name values} $refused_cases {
    lassign [run_deck $name decision $values] status figures
    no_figure $name $figures {^t_decision_ns$}
}

#------------------------------------------------------------------------------
# Kickback
#------------------------------------------------------------------------------

# A kick of C on an edge through the 330 ohm source gives R C VDD / edge,
# which is 3.96 mV per fF.  The stand-in puts no other element on the
# inputs.
set per_ff [expr {1e3 * $source * 1e-15 * $vdd / $edge}]
set kick_cases {
    kick_none            {0   0   0   0}
    kick_rise_on_inp     {1   0.5 0   0}
    kick_fall_on_inp     {0.5 1   0   0}
    kick_rise_on_inn     {0   0   1   0.5}
    kick_fall_on_inn     {0   0   0.5 1}
    kick_inp_larger      {1.2 0.6 0.8 0.4}
    kick_inn_larger      {0.8 0.4 1.2 0.6}
    kick_split           {1   0.3 0.5 0.7}
    kick_split_reversed  {0.5 0.7 1   0.3}
}
foreach {name kick} $kick_cases {
    lassign [run_deck $name kickback [dict create kick $kick]] status figures
    lassign $kick rise_p fall_p rise_n fall_n
    set rise [expr {$per_ff * max($rise_p, $rise_n)}]
    set fall [expr {$per_ff * max($fall_p, $fall_n)}]
    set problems {}
    check $figures kick_rise_mv $rise 0.01 0.01
    check $figures kick_fall_mv $fall 0.01 0.01
    check $figures kick_peak_mv [expr {max($rise, $fall)}] 0.01 0.01
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Supply current
#------------------------------------------------------------------------------

# The bench sets code +15.  A current that follows CLK averages to the
# mean of its two phase values over whole periods, and the switched
# capacitor draws C VDD each period.
set current_cases {
    current_load         {load 240e3}
    current_clock_high   {active 8 idle 2}
    current_clock_low    {active 2 idle 8}
    current_by_code      {per_code 0.2}
    current_switched     {switched 1000}
}
foreach {name values} $current_cases {
    lassign [run_deck $name current $values] status figures
    set all [dict merge $defaults $values]
    set load [dict get $all load]
    set expected [expr {($load > 0 ? 1e6 * $vdd / $load : 0.0)
        + 0.5 * ([dict get $all idle] + [dict get $all active])
        + 15 * [dict get $all per_code] + 1e-9 * [dict get $all switched] * $vdd * $clock}]
    set problems {}
    check $figures idd_avg_ua $expected 0.001 0.001
    bench_verdict $name $status $problems
}

#------------------------------------------------------------------------------
# Trim
#------------------------------------------------------------------------------

# The trim bench prints lines, read here as figures named by their text up
# to the last colon.  Every trip point lies within half of the 0.0625 mV
# step and the six printed digits, and the searches end on +7 and -8 of a
# linear trim.
set trim_lines {^(trip at code -?\d+|search from \S+ mV): (.*)$}
set sweep_on   {{.param sweep = 0} {.param sweep = 1}}

proc trim_codes {sweep} {
    if {!$sweep} {
        return {0 1 2 3 4 7 8 15 -1 -2 -3 -4 -7 -8 -9 -15}
    }
    set codes {}
    for {set code -15} {$code <= 15} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc check_trim {figures offset step sweep} {
    upvar problems problems
    foreach code [trim_codes $sweep] {
        set key "trip at code $code"
        if {![dict exists $figures $key]} {
            lappend problems "no $key"
            continue
        }
        if {![regexp {^(\S+) mV$} [dict get $figures $key] -> value]} {
            lappend problems "$key reads '[dict get $figures $key]'"
            continue
        }
        check [dict create $key $value] $key [expr {$offset - $step * $code}] 0.032 0
    }
    set searches [lsort [lmap key [dict keys $figures] {
        if {![string match "search from *" $key]} continue
        dict get $figures $key
    }]]
    set expected [expr {$sweep ? {} : {{code -8} {code 7}}}]
    if {$searches ne $expected} {
        lappend problems "searches ended on '[join $searches {, }]', expected '[join $expected {, }]'"
    }
}

set trim_cases {
    trim_positive   1.3    2.0  0
    trim_negative   -20.7  1.1  0
    trim_large_step 0.0    4.0  0
    trim_sweep      3.1    1.7  1
}
foreach {name offset step sweep} $trim_cases {
    set changes [expr {$sweep ? $sweep_on : {}}]
    lassign [run_deck $name trim [dict create offset $offset step $step] 0 0 $trim_lines $changes] status figures
    set problems {}
    check_trim $figures $offset $step $sweep
    bench_verdict $name $status $problems
}

# A trip point past the +-64 mV range is written as beyond its window.
lassign [run_deck trim_beyond_range trim [dict create offset -40 step 2] 0 0 $trim_lines] status figures
set line [expr {[dict exists $figures "trip at code 15"] ? [dict get $figures "trip at code 15"] : "none"}]
verdict trim_beyond_range [expr {[string match "beyond *" $line] ? "" : "code 15 reads '$line'"}]

#------------------------------------------------------------------------------
# Inputs that must give no figure
#------------------------------------------------------------------------------

foreach bench {offset decision kickback current} {
    foreach {name omit garble} [list missing_$bench 1 0 garbled_$bench 0 1] {
        lassign [run_deck $name $bench {} $omit $garble] status figures
        no_figure $name $figures
    }
}
foreach {name omit garble} {missing_trim 1 0 garbled_trim 0 1} {
    lassign [run_deck $name trim {} $omit $garble $trim_lines] status figures
    no_figure $name $figures
}

# A comparator whose latch never shows a decision stalls the bench clock,
# and the bench must say so rather than stop for another reason.
set stalled "a decision did not settle within the longest evaluation phase"
foreach {name bench pattern} [list offset_stalled offset {} trim_stalled trim $trim_lines] {
    lassign [run_deck $name $bench {decides 0} 0 0 {^(error): (.*)$}] status errors
    set said [expr {[dict exists $errors error] ? [dict get $errors error] : "no error line"}]
    if {$said ne $stalled} {
        verdict $name "said '$said'"
        continue
    }
    if {$pattern eq ""} {
        lassign [run_deck $name $bench {decides 0}] status figures
    } else {
        lassign [run_deck $name $bench {decides 0} 0 0 $pattern] status figures
    }
    no_figure $name $figures
}
exit 0
