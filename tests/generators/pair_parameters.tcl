#------------------------------------------------------------------------------
# pair_parameters.tcl: parameter checks of the matched pair generator
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

#------------------------------------------------------------------------------
# Returned terminals
#------------------------------------------------------------------------------

proc pair_problem {result {sources common}} {
    if {[catch {dict size $result}]} {
        return "result '$result' is not a dict"
    }
    set nets [expr {$sources eq "split" ? {ga gb da db sa sb} : {ga gb da db s}}]
    foreach key [concat outline $nets] {
        if {![dict exists $result $key]} {
            return "no $key in the result"
        }
    }
    set absent [expr {$sources eq "split" ? "s" : "sa"}]
    if {[dict exists $result $absent]} {
        return "$absent in a result with $sources sources"
    }
    set outline [dict get $result outline]
    if {[llength $outline] != 4} {
        return "outline {$outline} is not a box"
    }
    foreach net $nets {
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

    # both halves wired alike
    foreach {one other} [expr {$sources eq "split" ? {ga gb da db sa sb} : {ga gb da db}}] {
        set first  [dict get $result $one]
        set second [dict get $result $other]
        if {[llength $first] != [llength $second]} {
            return "$one has [llength $first] shapes and $other [llength $second]"
        }
        foreach a $first b $second {
            lassign $a layer_a x1_a -> x2_a
            lassign $b layer_b x1_b -> x2_b
            if {$layer_a ne $layer_b} {
                return "$one on $layer_a against $other on $layer_b"
            }
            if {abs(($x2_a - $x1_a) - ($x2_b - $x1_b)) > 1e-6} {
                return "$one shape {$a} and $other shape {$b} differ in length"
            }
        }
    }
    return ""
}

# Every shape of half a reflected about the middle of the outline is a
# shape of half b, and a common source reflects onto itself.
proc mirror_problem {result} {
    lassign [dict get $result outline] x1 -> x2
    set axis [expr {($x1 + $x2) / 2.0}]
    set pairs {ga gb da db}
    if {[dict exists $result sa]} {
        lappend pairs sa sb
    } else {
        lappend pairs s s
    }
    foreach {one other} $pairs {
        set targets [lmap shape [dict get $result $other] {
            lassign $shape layer a b c d
            format "%s %.3f %.3f %.3f %.3f" $layer $a $b $c $d
        }]
        foreach shape [dict get $result $one] {
            lassign $shape layer a b c d
            set image [format "%s %.3f %.3f %.3f %.3f" $layer \
                [expr {2 * $axis - $c}] $b [expr {2 * $axis - $a}] $d]
            if {$image ni $targets} {
                return "$one shape {$shape} has no mirror image in $other"
            }
        }
    }
    return ""
}

#------------------------------------------------------------------------------
# Case kinds
#------------------------------------------------------------------------------

# Every case draws into a cell of its own, so a wrongly accepted pair
# cannot land on the shapes of the next one.
proc refused {name words parameters {known ""}} {
    load scratch_pair_$name -silent
    refusal $name pair $words [list reach::pair {*}$parameters] $known
}

proc accepted {name parameters} {
    load scratch_pair_$name -silent
    if {[catch {reach::pair {*}$parameters} result]} {
        verdict $name "refused {$parameters}: $result"
        return
    }
    set sources common
    if {[dict exists $parameters sources]} { set sources [dict get $parameters sources] }
    set problem [pair_problem $result $sources]
    if {$problem eq "" && [dict exists $parameters pattern] && [dict get $parameters pattern] eq "mirrored"} {
        set problem [mirror_problem $result]
    }
    verdict $name $problem
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

run_cases scratch_pair {
    foreach {name words parameters} {
        unknown_parameter           "unknown parameter 'colour'"                     {colour red}
        odd_arguments               "name value pairs"                               {type nmos width}
        type_jfet                   "type 'jfet' is not one of"                      {type jfet}
        width_kit_minimum           "width 0.1 um is under the kit minimum of 0.15 um"   {width 0.1}
        width_under_generator       "under 0.3 um, the narrowest finger"             {width 0.295}
        width_off_grid              "width 0.3025 um is off the 5 nm grid"           {width 0.3025}
        width_not_number            "width 'wide' is not a number"                   {width wide}
        width_over_maximum          "over the maximum of 20.0 um"                    {width 20.005}
        length_under_minimum        "under the kit minimum of 0.13 um"                   {length 0.125}
        length_over_maximum         "over the maximum of 10.0 um"                    {length 10.005}
        fingers_odd_interdigitated  "needs an even number of fingers"                {fingers 3 pattern interdigitated}
        fingers_zero                "fingers 0 is outside 1 to 32"                   {fingers 0}
        fingers_over_maximum        "fingers 33 is outside 1 to 32"                  {fingers 33}
        fingers_fraction            "fingers '2.5' is not a whole number"            {fingers 2.5}
        pattern_spiral              "pattern 'spiral' is not one of"                 {pattern spiral}
        drains_sideways             "drains 'sideways' is not one of"                {drains sideways}
        dummies_zero                "dummies 0 is outside 1 to 4"                    {dummies 0}
        dummies_over_maximum        "dummies 5 is outside 1 to 4"                    {dummies 5}
        origin_single               "origin must be an x y pair"                     {origin 1}
        sources_garbled             "sources 'twin' is not one of"                   {sources twin}
        sources_empty               "sources '' is not one of"                       {sources {}}
        split_interdigitated        "split sources need the mirrored pattern, not interdigitated"  {sources split}
        split_centroid              "split sources need the mirrored pattern, not commoncentroid"  {sources split pattern commoncentroid fingers 1}
        mirrored_two_fingers        "the mirrored pattern draws one finger a half, not 2"          {pattern mirrored fingers 2 sources split}
        mirrored_garbled_fingers    "fingers 'one' is not a whole number"            {pattern mirrored fingers one}
    } {
        refused $name $words $parameters
    }

    # origin checked as numbers
    refused origin_not_number "pair: origin 'left' is not a number" {origin {left 0}}

    foreach {name parameters} {
        width_generator_minimum {width 0.3}
        length_minimum          {width 0.3 length 0.13}
        fingers_odd_centroid    {width 0.3 fingers 3 pattern commoncentroid}
        dummies_four            {width 0.3 dummies 4}
        nmos_centroid           {width 0.5 fingers 2 pattern commoncentroid}
        pmos_interdigitated     {type pmos width 1 fingers 4}
        pmos_origin             {type pmos width 0.5 fingers 2 origin {2 -3}}
        drains_near             {width 0.3 drains near}
        drains_near_centroid    {type pmos width 0.5 fingers 2 pattern commoncentroid drains near}
        sources_common_given    {width 0.3 sources common}
        mirrored_split          {type pmos width 0.5 fingers 1 pattern mirrored sources split}
        mirrored_split_near     {type pmos width 0.5 fingers 1 pattern mirrored sources split drains near}
        mirrored_split_dummies  {width 0.3 fingers 1 pattern mirrored sources split dummies 2}
        mirrored_common         {width 0.3 fingers 1 pattern mirrored}
        mirrored_split_origin   {type pmos width 0.5 fingers 1 pattern mirrored sources split origin {1.5 -2}}
    } {
        accepted $name $parameters
    }

    # the mirror check itself must find the halves of an ABBA row unlike
    load scratch_pair_mirror_check -silent
    set result [reach::pair width 0.3 fingers 2]
    verdict mirror_check_interdigitated [expr {[mirror_problem $result] eq "" ? "found an ABBA row mirrored" : ""}]
}
