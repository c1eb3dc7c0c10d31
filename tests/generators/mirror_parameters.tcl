#------------------------------------------------------------------------------
# mirror_parameters.tcl: parameter checks and centroids of the mirror
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set work [file join $root build tests mirror_parameters]
file mkdir $work

#------------------------------------------------------------------------------
# Returned terminals
#------------------------------------------------------------------------------

proc mirror_problem {result} {
    if {[catch {dict size $result}]} {
        return "result '$result' is not a dict"
    }
    foreach key {outline in out s} {
        if {![dict exists $result $key]} {
            return "no $key in the result"
        }
    }
    set outline [dict get $result outline]
    if {[llength $outline] != 4} {
        return "outline {$outline} is not a box"
    }
    foreach net {in out s} {
        set shapes [dict get $result $net]
        if {![llength $shapes]} {
            return "$net has no shapes"
        }
        foreach shape $shapes {
            set problem [shape_problem $net $shape $outline]
            if {$problem ne ""} {
                return $problem
            }
        }
    }

    # reference and output buses alike
    set first  [lindex [dict get $result in] 0]
    set second [lindex [dict get $result out] 0]
    lassign $first  layer_in x1_in -> x2_in
    lassign $second layer_out x1_out -> x2_out
    if {$layer_in ne $layer_out || abs(($x2_in - $x1_in) - ($x2_out - $x1_out)) > 1e-6} {
        return "in shape {$first} and out shape {$second} differ"
    }
    return ""
}

#------------------------------------------------------------------------------
# Centroids from extraction
#------------------------------------------------------------------------------

# Draws the mirror, labels its buses, extracts the flattened copy and
# sorts the devices of the .ext file by their terminals: a reference unit
# has IN on a diffusion, an output unit OUT, and a dummy its gate on S.
proc centroid_problem {name parameters} {
    global work
    set draft scratch_mirror_$name
    set flat  flat_mirror_$name
    load $draft -silent
    if {[catch {reach::mirror {*}$parameters} result]} {
        return "refused {$parameters}: $result"
    }
    select top cell
    flatten $flat
    load $flat
    foreach {label key} {IN in OUT out S s} {
        reach::label_shape $label [lindex [dict get $result $key] 0]
    }
    set here [pwd]
    cd $work
    file delete $flat.ext
    extract all
    cd $here
    set path [file join $work $flat.ext]
    if {![file readable $path]} {
        return "no extraction in $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set step ""
    set x [dict create r {} o {} dummy {}]
    foreach line $lines {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} {
            set step [expr {$scale * 10.0}]
        }
        if {![string match "device *" $line]} continue
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set nets [lmap word [lsearch -all -inline $words {"*"}] {string trim $word \"}]
        set gate [lindex $nets 1]
        set diffusions [lrange $nets 2 end]
        if {$gate eq "S"} {
            set role dummy
        } elseif {$gate ne "IN"} {
            return "device with its gate on $gate: $line"
        } elseif {"IN" in $diffusions && "OUT" ni $diffusions} {
            set role r
        } elseif {"OUT" in $diffusions && "IN" ni $diffusions} {
            set role o
        } else {
            return "device on [join $diffusions {, }]: $line"
        }
        dict lappend x $role [lindex $words 3]
    }
    if {$step eq ""} {
        return "no scale line in $path"
    }

    set p [dict merge {ratio 1 units 2 dummies 1} $parameters]
    set counts [list [llength [dict get $x r]] [llength [dict get $x o]] [llength [dict get $x dummy]]]
    set wanted [list [dict get $p units] [expr {[dict get $p units] * [dict get $p ratio]}] \
        [expr {2 * [dict get $p dummies]}]]
    if {$counts ne $wanted} {
        return "reference, output and dummy counts $counts, expected $wanted"
    }
    set reference [expr {[tcl::mathop::+ {*}[dict get $x r]] / double([llength [dict get $x r]])}]
    set output    [expr {[tcl::mathop::+ {*}[dict get $x o]] / double([llength [dict get $x o]])}]
    set apart [expr {abs($reference - $output) * $step}]
    if {$apart > 5.0 + 1e-6} {
        return "centroids [format %.1f $apart] nm apart"
    }
    return ""
}

#------------------------------------------------------------------------------
# Case kinds
#------------------------------------------------------------------------------

# Every case draws into a cell of its own, so a wrongly accepted mirror
# cannot land on the shapes of the next one.
proc refused {name words parameters {known ""}} {
    load scratch_mirror_$name -silent
    refusal $name reach::mirror $words [list reach::mirror {*}$parameters] $known
}

proc accepted {name parameters} {
    load scratch_mirror_$name -silent
    if {[catch {reach::mirror {*}$parameters} result]} {
        verdict $name "refused {$parameters}: $result"
    } else {
        verdict $name [mirror_problem $result]
    }
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

run_cases scratch_mirror {
    foreach {name words parameters} {
        unknown_parameter      "unknown parameter 'colour'"                        {colour red}
        odd_arguments          "name value pairs"                                  {type nmos width}
        type_jfet              "type 'jfet' is not one of"                         {type jfet}
        width_kit_minimum      "width 0.1 um is under the kit minimum of 0.15 um"  {width 0.1}
        width_under_generator  "under 0.3 um, the narrowest finger"                {width 0.295}
        width_off_grid         "width 0.3025 um is off the 5 nm grid"              {width 0.3025}
        width_not_number       "width 'wide' is not a number"                      {width wide}
        width_over_maximum     "over the maximum of 20.0 um"                       {width 20.005}
        length_under_minimum   "length 0.125 um is under the kit minimum of 0.13 um" {length 0.125}
        length_not_number      "length '1u' is not a number"                       {length 1u}
        length_over_maximum    "over the maximum of 10.0 um"                       {length 10.005}
        ratio_zero             "ratio 0 is outside 1 to 8"                         {ratio 0}
        ratio_nine             "ratio 9 is outside 1 to 8"                         {ratio 9}
        ratio_fraction         "ratio '2.5' is not a whole number"                 {ratio 2.5}
        units_zero             "units 0 is outside 1 to 4"                         {units 0}
        units_five             "units 5 is outside 1 to 4"                         {units 5}
        dummies_zero           "dummies 0 is outside 1 to 4"                       {dummies 0}
        dummies_five           "dummies 5 is outside 1 to 4"                       {dummies 5}
        odd_ratio_odd_units    "needs an even number of reference units"           {ratio 3 units 1}
        origin_single          "origin must be an x y pair"                        {origin 1}
        origin_not_number      "origin 'left' is not a number"                     {origin {left 0}}
    } {
        refused $name $words $parameters
    }

    foreach {name parameters} {
        width_generator_minimum {width 0.3}
        length_minimum          {width 0.3 length 0.13}
        ratio_one               {ratio 1 units 2}
        ratio_eight             {ratio 8 units 1}
        odd_ratio_even_units    {ratio 3 units 2}
        units_four              {ratio 1 units 4 dummies 4}
        pmos_origin             {type pmos width 1 length 1 ratio 4 units 1 origin {2 -3}}
    } {
        accepted $name $parameters
    }

    foreach {name parameters} {
        centroid_nmos_1x4       {type nmos width 0.6 length 4 ratio 4 units 1}
        centroid_pmos_1x4       {type pmos width 4 length 4 ratio 4 units 1}
        centroid_nmos_1x1       {type nmos width 0.6 length 4 ratio 1 units 2}
        centroid_ratio_3_units_2 {type nmos width 0.5 length 1 ratio 3 units 2 dummies 2}
        centroid_units_4        {type nmos width 0.5 length 1 ratio 1 units 4}
    } {
        verdict $name [centroid_problem $name $parameters]
    }
}
