#------------------------------------------------------------------------------
# mim_parameters.tcl: parameter checks of the MIM array generator
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

#------------------------------------------------------------------------------
# Returned ports
#------------------------------------------------------------------------------

# Top nets come back on TopMetal1, bottom nets and the dummy net on Metal5.
proc array_problem {result tops bottoms} {
    if {[catch {dict size $result}]} {
        return "result '$result' is not a dict"
    }
    if {![dict exists $result outline] || [llength [dict get $result outline]] != 4} {
        return "no outline box in the result"
    }
    set outline [dict get $result outline]
    foreach {nets layer} [list $tops metal6 $bottoms metal5] {
        foreach net $nets {
            if {![dict exists $result $net]} {
                return "no port for $net"
            }
            set shape [dict get $result $net]
            if {[lindex $shape 0] ne $layer} {
                return "$net port on [lindex $shape 0], not $layer"
            }
            set problem [shape_problem $net $shape $outline]
            if {$problem ne ""} {
                return $problem
            }
        }
    }
    return ""
}

#------------------------------------------------------------------------------
# Case kinds
#------------------------------------------------------------------------------

# A small array that every refusal case changes in one parameter
set base {
    unit 1.15 rows 2 columns 2
    map {{A< B>} {A< B>}}
    groups {A {T X} B {T Y}}
    dummy VSS spines {T top}
}

proc refused {name words changes {known ""}} {
    global base
    load scratch_mim_$name -silent
    refusal $name reach::mim_array $words [list reach::mim_array {*}[dict merge $base $changes]] $known
}

proc accepted {name parameters tops bottoms} {
    load scratch_mim_$name -silent
    if {[catch {reach::mim_array {*}$parameters} result]} {
        verdict $name "refused {$parameters}: $result"
    } else {
        verdict $name [array_problem $result $tops $bottoms]
    }
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

run_cases scratch_mim {
    foreach {name words changes} {
        unknown_parameter   "unknown parameter 'colour'"                       {colour red}
        unit_under_minimum  "unit 1.13 um is under the MIM.a minimum of 1.14 um" {unit 1.13}
        unit_area_minimum   "under the MIM.f minimum of 1.30 um2"              {unit 1.14}
        unit_off_grid       "unit 1.145 um is off the 10 nm grid"              {unit 1.145}
        unit_not_number     "unit 'big' is not a number"                       {unit big}
        unit_over_maximum   "over the maximum of 30.0 um"                      {unit 30.01}
        rows_zero           "rows 0 is outside 1 to 16"                        {rows 0}
        columns_zero        "columns 0 is outside 1 to 16"                     {columns 0}
        rows_fraction       "rows '1.5' is not a whole number"                 {rows 1.5}
        map_short           "map has 2 rows, not 3"                            {rows 3}
        map_row_long        "map row 2 has 3 sites, not 2"                     {map {{A< B>} {A< B> A>}}}
        unknown_group       "map row 1: unknown group 'C'"                     {map {{C< B>} {A< B>}}}
        site_garbled        "site 'A<<' is not a group name"                   {map {{A<< B>} {A< B>}}}
        dummy_with_side     "a dummy site takes no side"                       {map {{-< B>} {A< B>}}}
        group_one_net       "group A must give a top and a bottom net"         {groups {A {T} B {T Y}}}
        group_same_nets     "group A has both plates on T"                     {groups {A {T T} B {T Y}}}
        group_top_dummy     "group A has its top plate on the dummy net VSS"   {groups {A {VSS X} B {T Y}}}
        sheets_garbled      "sheets entry 'X-Y' is not a net name"            {sheets {X-Y}}
        bars_garbled        "bars entry '+A' is not a group name or =net"      {bars {+A}}
        via_site_side       "site '=T<' is not a group name"                   {map {{=T< B>} {A< B>}}}
        sheet_in_pieces     "net X falls into 2 pieces on Metal5 and TopMetal1" {rows 1 columns 3 map {{A B> A}} sheets {X}}
        unknown_spine_net   "spine for S, which is no top net of the map"      {spines {T top S bottom}}
        spine_side          "spine side of T 'left' is not one of"             {spines {T left}}
        no_spine            "top net T falls into 2 pieces on TopMetal1"       {spines {}}
        buses_between       "buses 'between' is not one of"                    {buses between}
        clearance_negative  "clearance -1 um is under the minimum of 0.0 um"   {clearance -1}
        origin_single       "origin must be an x y pair"                       {origin 1}
        three_nets_a_track  "carries 3 bottom nets on its left track"          {rows 3 columns 1 map {{A<} {B<} {A<}}}
        nets_cross          "cross in the top zone"                            {rows 1 columns 4 map {{A> B> A< B<}}}
    } {
        refused $name $words $changes
    }

    accepted base_map $base T {X Y VSS}
    foreach {name parameters tops bottoms} {
        smallest_legal_unit
            {unit 1.15 rows 1 columns 1 map {{A<}} groups {A {T X}} spines {T top}}
            T {X VSS}
        two_by_two
            {unit 1.15 rows 2 columns 2 map {{A< B>} {A< B>}} groups {A {T X} B {T Y}} spines {T bottom} buses inside}
            T {X Y VSS}
        series_pair_and_dummy
            {unit 1.2 rows 2 columns 3 map {{A B -} {C> F F}} groups {A {T M} B {S M} C {T X} F {T VSS}} spines {T bottom} origin {5 -3}}
            {T S} {M X VSS}
        sheets_vias_shields
            {unit 1.15 rows 3 columns 3 map {{A A =T} {:X :X .} {F F F}} groups {A {T X} F {T VSS}} sheets {X T} bars {A =T}}
            T {X VSS}
    } {
        accepted $name $parameters $tops $bottoms
    }
}
