#------------------------------------------------------------------------------
# logic_sizes.tcl: logic cell schematics against the comparator's devices
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set reach_root $root
set cases [file join $root tests cases logic]
set comparator [file join $root spice comparator.spice]

# The match must report a problem holding the given words.
proc mismatch {name words path cell} {
    if {[catch {reach::logic_match $path $cell $::comparator} problems]} {
        verdict $name "stopped: $problems"
    } elseif {![llength $problems]} {
        verdict $name "accepted $path"
    } elseif {[string first $words [join $problems \n]] < 0} {
        verdict $name "problems '[join $problems {; }]' lack '$words'"
    } else {
        verdict $name ""
    }
}

set status [catch {
    foreach part {common logic} {
        source [file join $root mag lib $part.tcl]
    }

    #--------------------------------------------------------------------------
    # Every cell as drawn
    #--------------------------------------------------------------------------

    foreach cell [reach::logic_names] {
        set path [file join $root spice $cell.spice]
        if {[catch {reach::logic_match $path $cell $comparator} problems]} {
            verdict match_$cell "stopped: $problems"
        } else {
            verdict match_$cell [join $problems {; }]
        }

        # the plan names exactly the devices of the schematic
        set plan [reach::logic_plan $cell]
        set planned [lsort [reach::logic_plan_devices $cell]]
        set drawn [lsort [lmap device [reach::schematic $path $cell] {dict get $device name}]]
        verdict plan_$cell [expr {$planned eq $drawn ? "" : "plan holds {$planned}, schematic {$drawn}"}]

        set ports [reach::subckt_ports $path $cell]
        verdict ports_$cell [expr {$ports eq [dict get $plan ports] ? "" : "schematic ports {$ports}, plan {[dict get $plan ports]}"}]
    }

    # the trim group widths double from group to group
    set widths [lmap group {0 1 2 3} {
        dict get [reach::logic_devices trim_group_$group] XPS$group width
    }]
    verdict trim_widths [expr {$widths eq {0.150 0.300 0.600 1.200} ? "" : "widths $widths"}]

    #--------------------------------------------------------------------------
    # Sizes 5 nm off, in both directions
    #--------------------------------------------------------------------------

    mismatch width_over   "XIA1 has w 0.305 um, the comparator's 0.3 um"  [file join $cases wider.spice]    logic_inv
    mismatch width_under  "XIA2 has w 0.595 um, the comparator's 0.6 um"  [file join $cases narrower.spice] logic_inv
    mismatch length_over  "XC5 has l 1.505 um, the comparator's 1.5 um"   [file join $cases longer.spice]   logic_inv_long
    mismatch length_under "XC6 has l 1.495 um, the comparator's 1.5 um"   [file join $cases shorter.spice]  logic_inv_long
    mismatch unknown_name "XRZ is no device of the comparator"           [file join $cases renamed.spice]  logic_switch
    mismatch wrong_model  "XRP is a sg13_lv_pmos"                        [file join $cases model.spice]    logic_switch
    mismatch no_width     "XRP has w none um"                            [file join $cases unsized.spice]  logic_switch
    mismatch no_device    "holds no device"                              [file join $cases empty.spice]    logic_switch

    #--------------------------------------------------------------------------
    # Sizes the row cannot draw, just past each limit
    #--------------------------------------------------------------------------

    stopped width_under_kit "width 0.145 um is under the kit minimum of 0.15 um" \
        [list reach::logic_devices trim_group_0 [file join $cases too_narrow.spice]]
    stopped nmos_over_row "width 1.205 um is over the maximum of 1.2 um" \
        [list reach::logic_devices trim_group_3 [file join $cases too_wide.spice]]
    stopped pmos_over_row "width 0.905 um is over the maximum of 0.9 um" \
        [list reach::logic_devices logic_inv_long [file join $cases pmos_wide.spice]]
    stopped no_width_to_draw "XRP has no w" \
        [list reach::logic_devices logic_switch [file join $cases unsized.spice]]

    #--------------------------------------------------------------------------
    # Garbled and missing input
    #--------------------------------------------------------------------------

    stopped garbled_schematic "cannot read" \
        [list reach::logic_match [file join $cases garbled.spice] trim_group_0 $comparator]
    stopped missing_schematic "spice: cannot read" \
        [list reach::logic_match [file join $cases absent.spice] logic_inv $comparator]
    stopped missing_comparator "spice: cannot read" \
        [list reach::logic_match [file join $root spice logic_inv.spice] logic_inv [file join $cases absent.spice]]
    stopped missing_subcircuit "spice: no subcircuit logic_nor" \
        [list reach::logic_match [file join $root spice logic_inv.spice] logic_nor $comparator]
    stopped missing_ports "spice: no subcircuit logic_nor" \
        [list reach::subckt_ports [file join $root spice logic_inv.spice] logic_nor]
    stopped unknown_plan "logic: no logic cell 'logic_nor'" {reach::logic_plan logic_nor}
} message]
if {$status} {
    puts stderr "error: $message"
    exit 1
}
exit 0
