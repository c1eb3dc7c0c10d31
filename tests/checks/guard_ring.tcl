#------------------------------------------------------------------------------
# guard_ring.tcl: guard-ring check on drawn good and faulty cells
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source tests/generators/verdict.tcl

set work build/tests/checks
file mkdir $work

foreach name {PYTHON_EXE PDK_ROOT} {
    if {![info exists env($name)]} {
        puts "fail: setup: $name is not set, so no case can run"
        exit 1
    }
}
set python $env(PYTHON_EXE)
set magic [list magic -dnull -noconsole -rcfile \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# name, input, options, expected verdict (pass, fail or error) and the
# patterns that the output must hold
set cases {
    ring_intact         ring_intact         {--ground VSS}  pass
        {{p\+ tap ring .* on VSS holds 1 of 1 gates}}
    ring_gap            ring_gap            {--ground VSS}  fail
        {{p\+ tap ring .* is open at \(1\.245, 0\.09[5-9]\)}}
    ring_outside        ring_outside        {--ground VSS}  fail
        {{NMOS gate at \(3\.150, 1\.000\) um lies outside the p\+ tap ring}}
    ring_wrong_net      ring_wrong_net      {--ground VSS}  fail
        {{p\+ tap ring .* is on VDD, not VSS}}
    well_intact         well_intact         {--ground VSS --supply VDD}  pass
        {{p\+ tap ring .* on VSS holds 1 of 1 gates}
         {n\+ tap ring .* on VDD holds 1 of 1 PMOS gates}}
    well_open           well_open           {--ground VSS --supply VDD}  fail
        {{n\+ tap ring .* is open at \(1\.555, 0\.03[0-5]\)}}

    ring_outside_touch  ring_outside_touch  {--ground VSS}  fail
        {{NMOS gate at \(3\.145, 1\.000\) um lies outside}}
    ring_edge           ring_edge           {--ground VSS}  pass
        {{holds 1 of 1 gates}}
    ring_corner         ring_corner         {--ground VSS}  fail
        {{p\+ tap ring .* is open at \(1\.045, -0\.980\)}}
    ring_poly_cross     ring_poly_cross     {--ground VSS}  fail
        {{p\+ tap ring .* is open at}}
    ring_no_label       ring_no_label       {--ground VSS}  fail
        {{p\+ tap ring .* carries no label}}
    ring_shorted        ring_shorted        {--ground VSS}  fail
        {{p\+ tap ring .* carries VDD and VSS}}
    ring_metal2_label   ring_metal2_label   {--ground VSS}  pass
        {{on VSS holds 1 of 1 gates}}
    ring_sub_label      ring_sub_label      {--ground VSS}  pass
        {{p\+ tap ring .* on VSS holds 1 of 1 gates}}
    ring_metal2_floating  ring_metal2_floating  {--ground VSS}  fail
        {{p\+ tap ring .* carries no label, not VSS}}
    ring_split_left     ring_split_left     {--ground VSS}  fail
        {{NMOS gate at \(6\.000, 0\.000\) um lies outside} {fail \(1 problems\)}}
    ring_split_right    ring_split_right    {--ground VSS}  fail
        {{NMOS gate at \(0\.000, 0\.000\) um lies outside} {fail \(1 problems\)}}
    ring_lone           ring_lone           {--ground VSS}  pass
        {}
    ring_lone_vdd       ring_lone           {--ground VDD}  fail
        {{p\+ tap ring .* is on VSS, not VDD} {no closed p\+ tap ring on VDD}}
    ring_bare           ring_bare           {--ground VSS}  fail
        {{no closed p\+ tap ring on VSS}}
    ring_no_well_ring   ring_intact         {--supply VDD}  fail
        {{no closed n\+ tap ring on VDD}}
    well_ground_only    well_intact         {--ground VSS}  pass
        {{on VSS holds 1 of 1 gates}}
    well_side           well_side           {--ground VSS --supply VDD}  fail
        {{n\+ tap ring .* does not close around 1 gate}}
    well_none           well_none           {--ground VSS --supply VDD}  fail
        {{PMOS gate at \(0\.000, 0\.000\) um in NWell .* has no closed n\+ tap ring on VDD}}
    well_outside        well_outside        {--ground VSS --supply VDD}  fail
        {{PMOS gate at \(0\.000, 0\.000\) um in NWell .* lies outside the n\+ tap ring}}
    well_no_substrate   well_no_substrate   {--ground VSS --supply VDD}  fail
        {{PMOS gate at \(0\.000, 0\.000\) um has no closed p\+ tap ring on VSS}
         {on VDD holds 1 of 1 PMOS gates}}
    well_wrong_net      well_wrong_net      {--ground VSS --supply VDD}  fail
        {{n\+ tap ring .* is on VSS, not VDD}}

    missing_file        @absent             {--ground VSS}  error
        {{absent\.gds does not exist}}
    truncated_half      @half               {--ground VSS}  error
        {{half\.gds is (garbled|truncated)}}
    truncated_endlib    @endless            {--ground VSS}  error
        {{endless\.gds is truncated}}
    text_file           @text               {--ground VSS}  error
        {{text\.gds is not a GDS file}}
    absent_cell         @absent_cell        {--ground VSS}  error
        {{no cell ring_absent in}}
    unknown_option      @unknown_option     {--grounds VSS}  error
        {{unrecognized arguments: --grounds}}
    no_option           ring_intact         {}              error
        {{give --ground NET, --supply NET or both}}
    empty_net           ring_intact         {--ground {}}   error
        {{net name is empty}}
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc gds {cell} {
    global work
    return [file join $work $cell.gds]
}

# Each cell is drawn once; a failed drawing leaves no GDS behind.
set drawn [dict create]
proc draw {cell} {
    global drawn magic
    if {[dict exists $drawn $cell]} {
        return [dict get $drawn $cell]
    }
    file delete [gds $cell]
    set log [file join $::work $cell.magic.txt]
    set script [file join tests cases $cell.tcl]
    if {[catch {exec {*}$magic $script </dev/null >$log 2>@1}] || ![file exists [gds $cell]]} {
        dict set drawn $cell "cannot draw $cell (see $log)"
    } else {
        dict set drawn $cell ""
    }
    return [dict get $drawn $cell]
}

proc copy_bytes {from to count} {
    set input [open $from rb]
    set data [read $input $count]
    close $input
    set output [open $to wb]
    puts -nonewline $output $data
    close $output
}

# Inputs named with @ are made here from the intact drawing.
proc input {name} {
    global work
    if {[string index $name 0] ne "@"} {
        set problem [draw $name]
        return [list $problem [gds $name] $name]
    }
    set problem [draw ring_intact]
    set intact [gds ring_intact]
    switch [string range $name 1 end] {
        absent {
            file delete [file join $work absent.gds]
            return [list "" [file join $work absent.gds] ring_intact]
        }
        half {
            if {$problem eq ""} {
                copy_bytes $intact [file join $work half.gds] [expr {[file size $intact] / 2}]
            }
            return [list $problem [file join $work half.gds] ring_intact]
        }
        endless {
            if {$problem eq ""} {
                copy_bytes $intact [file join $work endless.gds] [expr {[file size $intact] - 4}]
            }
            return [list $problem [file join $work endless.gds] ring_intact]
        }
        text {
            set handle [open [file join $work text.gds] w]
            puts $handle "ring_intact VSS\nnot a stream file"
            close $handle
            return [list "" [file join $work text.gds] ring_intact]
        }
        absent_cell {
            return [list $problem $intact ring_absent]
        }
        unknown_option {
            return [list $problem $intact ring_intact]
        }
    }
    error "no input $name"
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

proc run_check {path cell options} {
    global python
    set status [catch {exec $python checks/guard_ring.py $path $cell {*}$options 2>@1} output]
    if {$status == 0} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $::errorCode 2] $output]
    }
    return [list -1 $output]
}

foreach {name source options expected patterns} $cases {
    lassign [input $source] problem path cell
    if {$problem ne ""} {
        verdict $name $problem
        continue
    }
    lassign [run_check $path $cell $options] code output
    set last [lindex [split [string trim $output] \n] end]
    set final [expr {[regexp {^guard_ring: (\S+): (pass|fail \(\d+ problems\))$} $last -> named outcome]
        && $named eq $cell}]

    set problem ""
    if {$expected eq "error"} {
        if {$code != 2} {
            set problem "expected a refusal with exit 2, got exit $code: $last"
        }
    } elseif {$code != 0 && $code != 1} {
        set problem "the check could not run (exit $code): $last"
    } elseif {!$final} {
        set problem "no verdict line for $cell: $last"
    } elseif {$expected eq "pass" && ($code != 0 || $outcome ne "pass")} {
        set problem "expected a pass, got exit $code: $last"
    } elseif {$expected eq "fail" && ($code != 1 || $outcome eq "pass")} {
        set problem "expected a failure, got exit $code: $last"
    }
    if {$problem eq ""} {
        foreach pattern $patterns {
            if {![regexp -line -- $pattern $output]} {
                set problem "output lacks /$pattern/: [join [split $output \n] { | }]"
                break
            }
        }
    }
    verdict $name $problem
}
exit 0
