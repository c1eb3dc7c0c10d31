#------------------------------------------------------------------------------
# schematic.tcl: SPICE reader that gives the generators their sizes
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# Field of every device, checked against the expected list
proc field_problem {devices field expected} {
    set seen {}
    foreach device $devices {
        if {![dict exists $device {*}$field]} {
            return "[dict get $device name] has no $field"
        }
        lappend seen [dict get $device {*}$field]
    }
    foreach value $seen wanted $expected {
        if {[string is double -strict $wanted]} {
            set same [expr {[string is double -strict $value] && [close_to $value $wanted]}]
        } else {
            set same [expr {$value eq $wanted}]
        }
        if {!$same} {
            return "$field is {$seen}, not {$expected}"
        }
    }
    return ""
}

set status [catch {
    set root  [file join [file dirname [info script]] .. ..]
    set cases [file join $root tests cases]
    if {[catch {source [file join $root mag lib common.tcl]} message]} {
        verdict source_without_magic $message
        exit 1
    }
    verdict source_without_magic ""

    #--------------------------------------------------------------------------
    # Values
    #--------------------------------------------------------------------------

    foreach {name text expected} {
        value_micro     1u      1e-6
        value_fraction  0.13u   1.3e-7
        value_nano      130n    1.3e-7
        value_mega      2meg    2e6
        value_plain     5       5.0
    } {
        if {[catch {reach::spice_value $text} value]} {
            verdict $name "refused $text: $value"
        } elseif {![close_to $value $expected]} {
            verdict $name "$text read as $value, not $expected"
        } else {
            verdict $name ""
        }
    }
    stopped value_garbage "spice: cannot read the value '1q'" {reach::spice_value 1q}
    stopped value_bare_exponent "spice: cannot read the value '1e'" {reach::spice_value 1e}

    #--------------------------------------------------------------------------
    # Pair subcircuit
    #--------------------------------------------------------------------------

    set path [file join $cases schematic_pair.spice]
    if {[catch {reach::schematic $path schematic_pair} devices]} {
        verdict read_pair "refused: $devices"
        set devices {}
    } else {
        verdict read_pair ""
    }

    set count [llength $devices]
    verdict device_count [expr {$count == 4 ? "" : "$count devices"}]

    foreach {name field expected} {
        device_names  name         {XMA1 XMA2 XMB1 XMB2}
        device_nodes  nodes        {{DA GA S VDD} {DA GA S VDD} {DB GB S VDD} {DB GB S VDD}}
        device_model  model        {sg13_lv_pmos sg13_lv_pmos sg13_lv_pmos sg13_lv_pmos}
        width_microns {params w}   {1.0 1.0 1.0 1.0}
        length_microns {params l}  {0.13 0.13 0.13 0.13}
    } {
        if {$count != 4} {
            verdict $name "no four devices to look at"
            continue
        }
        verdict $name [field_problem $devices $field $expected]
    }

    # lines continued with a plus, at the line start or indented
    foreach {name wanted} {continued_line XMA2 indented_continuation XMB2} {
        set device ""
        foreach candidate $devices {
            if {[dict get $candidate name] eq $wanted} { set device $candidate }
        }
        if {$device eq ""} {
            verdict $name "no $wanted"
        } elseif {[lsort [dict keys [dict get $device params]]] ne {l m ng w}
                || ![close_to [dict get $device params l] 0.13]} {
            verdict $name "parameters [dict get $device params]"
        } else {
            verdict $name ""
        }
    }

    # subcircuit names are matched without regard to case
    set name subcircuit_case
    if {[catch {reach::schematic $path SCHEMATIC_BIAS} others]} {
        verdict $name "refused: $others"
    } else {
        verdict $name [expr {[llength $others] == 1 ? "" : "[llength $others] devices"}]
    }

    # the second subcircuit alone
    set name other_subcircuit
    if {[catch {reach::schematic $path schematic_bias} others]} {
        verdict $name "refused: $others"
    } elseif {[llength $others] != 1} {
        verdict $name "[llength $others] devices"
    } else {
        set device [lindex $others 0]
        set problem ""
        foreach {field expected} {
            name        XMA1
            nodes       {BIAS BIAS VSS VSS}
            model       sg13_lv_nmos
        } {
            if {[dict get $device $field] ne $expected} {
                set problem "$field is [dict get $device $field]"
            }
        }
        if {![close_to [dict get $device params w] 2.0] || ![close_to [dict get $device params l] 0.5]} {
            set problem "w and l are [dict get $device params w] and [dict get $device params l]"
        }
        verdict $name $problem
    }

    #--------------------------------------------------------------------------
    # Bad input
    #--------------------------------------------------------------------------

    stopped missing_file "spice: cannot read" \
        [list reach::schematic [file join $cases schematic_absent.spice] schematic_pair]
    stopped garbled_parameter "cannot read 'junk'" \
        [list reach::schematic [file join $cases schematic_garbled.spice] schematic_garbled]
    stopped missing_subcircuit "spice: no subcircuit schematic_absent" \
        [list reach::schematic $path schematic_absent]
} message]
if {$status} {
    puts stderr "error: $message"
    exit 1
}
exit 0
