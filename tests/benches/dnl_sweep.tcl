#------------------------------------------------------------------------------
# dnl_sweep.tcl: listed trim steps against a sweep of every code
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests dnl_sweep]
file delete -force $work
file mkdir $work

# Each trip point of the sweep is known to 0.0625 mV, so a step to
# 0.125 mV, which is 0.072 LSB of the 1.73 mV mean step at tt.
set step_allowance 0.125
set dnl_allowance  0.072

# The listed steps must hold the worst of all 30, within the allowances.
proc compare_sweep {figures} {
    global step_allowance dnl_allowance
    set problems {}
    foreach key {step_max_mv dnl_lsb step_sweep_max_mv dnl_sweep_lsb} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            return "no $key"
        }
    }
    dict with figures {}
    if {abs($step_sweep_max_mv) > abs($step_max_mv) + $step_allowance} {
        lappend problems "a step of $step_sweep_max_mv mV in the sweep, $step_max_mv mV in the listed steps"
    }
    if {abs($dnl_sweep_lsb) > abs($dnl_lsb) + $dnl_allowance} {
        lappend problems "a DNL of $dnl_sweep_lsb LSB in the sweep, $dnl_lsb LSB in the listed steps"
    }
    return [join $problems "; "]
}

#------------------------------------------------------------------------------
# The comparison on written figures
#------------------------------------------------------------------------------

set listed {step_max_mv 2.0 dnl_lsb 0.15}
verdict compare_equal     [compare_sweep [dict merge $listed {step_sweep_max_mv 2.0 dnl_sweep_lsb 0.15}]]
verdict compare_inside    [compare_sweep [dict merge $listed {step_sweep_max_mv 2.12 dnl_sweep_lsb -0.22}]]
foreach {name values} {
    compare_step_past {step_sweep_max_mv 2.13 dnl_sweep_lsb 0.15}
    compare_dnl_past  {step_sweep_max_mv 2.0 dnl_sweep_lsb -0.223}
    compare_missing   {step_sweep_max_mv 2.0}
    compare_garbled   {step_sweep_max_mv 2.0 dnl_sweep_lsb 0.1o}
} {
    set problem [compare_sweep [dict merge $listed $values]]
    verdict $name [expr {$problem eq "" ? "accepted $values" : ""}]
}

#------------------------------------------------------------------------------
# Sweep of the schematic at tt
#------------------------------------------------------------------------------

# signoff sim exits non-zero here because a sweep prints no search error;
# the figures are read from the post script's log.
catch {exec signoff sim [file join $root signoff comparator.toml] trim --corner tt --schematic \
    --at sweep=1 --out [file join $work run] </dev/null >[file join $work sim.txt] 2>@1}
set logs [glob -nocomplain [file join $work run spec trim * post.log]]
if {[llength $logs] != 1} {
    verdict sweep_tt "expected one post log of the sweep, found [llength $logs]; see [file join $work sim.txt]"
} else {
    set figures [figures_of [read_file [lindex $logs 0]]]
    verdict sweep_tt [compare_sweep $figures]
    puts "figures: $figures"
}
exit 0
