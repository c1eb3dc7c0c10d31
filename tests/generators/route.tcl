#------------------------------------------------------------------------------
# route.tcl: grid router cases on small drawn grids
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {common place route} {
    source [file join $root mag lib $part.tcl]
}

# Least gap between any drawn shape of a layer and a box, in nm
proc least_gap {drawing layer box} {
    set least ""
    foreach {part shape} $drawing {
        if {$part ne $layer} continue
        set gap [reach::box_gap $shape $box]
        if {$least eq "" || $gap < $least} { set least $gap }
    }
    return $least
}

# True when the drawn Metal2 and Metal3 of a net form one piece with its
# terminals, joined by overlap on a layer or through a Via2
proc joined {drawing terminals} {
    set pieces {}
    foreach terminal $terminals {
        foreach {layer box} $terminal { lappend pieces [list $layer $box] }
    }
    foreach {layer box} $drawing {
        if {$layer in {2 3}} { lappend pieces [list $layer $box] }
        if {$layer eq "v2"} { lappend pieces [list v $box] }
    }
    set reached {0}
    set open {0}
    while {[llength $open]} {
        set open [lassign $open index]
        lassign [lindex $pieces $index] layer box
        set other 0
        foreach piece $pieces {
            set meets [expr {[lindex $piece 0] eq $layer || "v" in [list [lindex $piece 0] $layer]}]
            if {$other ni $reached && $meets && [reach::box_gap [lindex $piece 1] $box] <= 0} {
                lappend reached $other
                lappend open $other
            }
            incr other
        }
    }
    return [expr {[llength $reached] == [llength $pieces]}]
}

# A 10 um by 10 um grid with its axis at x = 5 um
proc fresh {{forced_x {}} {forced_y {}}} {
    reach::route::grid {0 0 10000 10000} {5000 0} $forced_x $forced_y
}

set left  {3 {1000 4900 1400 5100}}
set right {3 {8600 4900 9000 5100}}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# Two Metal3 pads on one row are joined straight across.
fresh {} {5000}
set drawing [reach::route::net A [list $left $right]]
verdict straight_join [expr {[joined $drawing [list $left $right]] ? "" : "the wire leaves a terminal open"}]

# A foreign Metal3 bar across the row: the route keeps the Metal3 space
# to it, including a bar whose edge lies 5 nm inside that space.
foreach {name bar} {
    bar_across     {4850 3000 5150 7000}
    bar_just_near  {4850 5305 5150 7000}
} {
    fresh {} {5000}
    reach::route::obstacle 3 $bar B
    if {[catch {reach::route::net A [list $left $right]} drawing]} {
        verdict $name "refused: $drawing"
        continue
    }
    set gap [least_gap $drawing 3 $bar]
    verdict $name [expr {$gap >= 210 && [joined $drawing [list $left $right]] ? "" : "Metal3 at $gap nm from the bar"}]
}

# A bar 5 nm outside the space lets the straight wire pass, and a wide
# bar at that place does not, because it takes the wide-metal space.
fresh {} {5000}
reach::route::obstacle 3 {4850 5315 5150 7000} B
set drawing [reach::route::net A [list $left $right]]
verdict bar_just_clear [expr {[llength [lsearch -all -exact $drawing v2]] == 0 ? "" : "took a detour past a bar that leaves room"}]
fresh {} {5000}
reach::route::obstacle 3 {4800 5315 5200 7000} B
set drawing [reach::route::net A [list $left $right]]
verdict wide_bar_near [expr {[least_gap $drawing 3 {4800 5315 5200 7000}] >= 240 ? "" : "Metal3 nearer than 0.24 um to a wide bar"}]

# A terminal walled in by another net on both metals is refused.
fresh {} {5000}
foreach layer {2 3} {
    reach::route::obstacle $layer {7800 4000 10000 6000} B
}
refusal walled_in "reach::route A" "no route joins" {reach::route::net A [list $left $right]}

# A terminal covered by another net's metal is refused.
fresh {} {5000}
reach::route::obstacle 3 {8600 4900 9000 5100} B
refusal terminal_taken "reach::route A" "no route joins" {reach::route::net A [list $left $right]}

# The mirror image of a net's paths is taken for its partner whole.
fresh {1200 3200 6800 8800} {3000 7000}
set a_terms {{3 {1000 2900 1400 3100}} {3 {3000 6900 3400 7100}}}
set b_terms {{3 {6600 6900 7000 7100}} {3 {8600 2900 9000 3100}}}
set a [reach::route::net A $a_terms {} B]
set b [reach::route::net B $b_terms $reach::route::paths(A)]
set image [lsort [lmap {layer box} $a {
    lassign $box x1 y1 x2 y2
    list $layer [list [expr {10000 - $x2}] $y1 [expr {10000 - $x1}] $y2]
}]]
set drawn [lsort [lmap {layer box} $b {list $layer $box}]]
verdict mirror_partner [expr {$image eq $drawn ? "" : "B is not the mirror image of A"}]

# Two vias of one path never come nearer than the cut space, even where
# two forced columns lie closer than the pitch.
fresh {1200 4800 5100} {5000 7000}
set terms {{3 {1000 4900 1400 5100}} {2 {5000 6800 5200 7200}}}
set drawing [reach::route::net A $terms]
set cuts [lmap {layer box} $drawing { if {$layer ne "v2"} continue; set box }]
set close ""
foreach a $cuts {
    foreach b $cuts {
        if {$a ne $b && [reach::box_gap $a $b] < 220 && [reach::box_gap $a $b] >= -190} { set close "$a and $b" }
    }
}
verdict via_space [expr {$close eq "" ? "" : "vias $close closer than 0.22 um"}]

# Garbled terminals are refused: a bare box, a layer with no box, an
# empty box and a layer the router does not draw.
foreach {name terminal} {
    bare_box      {{1000 4900 1400 5100}}
    no_box        {3}
    empty_box     {3 {1400 4900 1000 5100}}
    unknown_layer {5 {1000 4900 1400 5100}}
} {
    fresh {} {5000}
    refusal garbled_$name "reach::route A" "terminal" [list reach::route::net A [list $terminal $right]]
}

# An unknown grid element is refused.
fresh
refusal unknown_element reach::route "no element" {reach::route::shapes e4 0 0}
