#------------------------------------------------------------------------------
# cell_sizes.tcl: latch pair and tail cells against the comparator
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] verdict.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases cell_sizes]
set comparator [file join $root spice comparator.spice]

# Cell, its device and the comparator device it stands for
set stands_for {
    pair_pmos_latch XMA1 XPA
    pair_pmos_latch XMB1 XPB
    tail_pmos       XT   XT
}

# Problems of one cell device against its comparator device: model, w, l
# and the fingers, which LVS of the block will merge
proc size_problems {path cell device reference} {
    set found ""
    foreach entry [reach::schematic $path $cell] {
        if {[string equal -nocase [dict get $entry name] $device]} {
            set found $entry
        }
    }
    if {$found eq ""} {
        return [list "$cell has no device $device"]
    }
    set problems {}
    if {[dict get $found model] ne [dict get $reference model]} {
        lappend problems "$device is a [dict get $found model], [dict get $reference name] a [dict get $reference model]"
    }
    foreach key {w l} {
        set value [dict get $found params $key]
        set wanted [dict get $reference params $key]
        if {abs($value - $wanted) > 1e-6} {
            lappend problems [format "%s has %s %.3f um, %s %.3f um" $device $key $value \
                [dict get $reference name] $wanted]
        }
    }
    return $problems
}

proc reference {name} {
    foreach entry [reach::schematic $::comparator comparator] {
        if {[string equal -nocase [dict get $entry name] $name]} {
            return $entry
        }
    }
    error "comparator has no device $name"
}

# The case must report a problem holding the given words.
proc differs {name words path cell device against} {
    if {[catch {size_problems $path $cell $device [reference $against]} problems]} {
        verdict $name "stopped: $problems"
    } elseif {[string first $words [join $problems \n]] < 0} {
        verdict $name "problems '[join $problems {; }]' lack '$words'"
    } else {
        verdict $name ""
    }
}

# The case must stop with an error holding the given words.
proc stops {name words path cell device against} {
    stopped $name $words "[list size_problems $path $cell $device] \[[list reference $against]\]"
}

set status [catch {
    source [file join $root mag lib common.tcl]

    # cells as drawn
    foreach {cell device against} $stands_for {
        set path [file join $root spice $cell.spice]
        if {[catch {size_problems $path $cell $device [reference $against]} problems]} {
            verdict match_${cell}_$device "stopped: $problems"
        } else {
            verdict match_${cell}_$device [join $problems "; "]
        }
    }

    # sizes 5 nm off, both ways, and a wrong model
    differs width_over   "XMA1 has w 0.505 um, XPA 0.500 um" [file join $cases wider.spice]    pair_pmos_latch XMA1 XPA
    differs width_under  "XMB1 has w 0.495 um, XPB 0.500 um" [file join $cases narrower.spice] pair_pmos_latch XMB1 XPB
    differs length_under "XT has l 0.125 um, XT 0.130 um"    [file join $cases shorter.spice]  tail_pmos       XT   XT
    differs wrong_model  "XT is a sg13_lv_nmos"              [file join $cases model.spice]    tail_pmos       XT   XT
    differs no_device    "pair_pmos_latch has no device XMB1" [file join $cases renamed.spice] pair_pmos_latch XMB1 XPB

    # broken inputs
    stops garbled     "cannot read the value 'sixteen'" [file join $cases garbled.spice] tail_pmos XT XT
    stops missing     "cannot read"                     [file join $cases absent.spice]  tail_pmos XT XT
    stops no_subckt   "no subcircuit tail_pmos"         [file join $cases wider.spice]   tail_pmos XT XT
    stops no_original "comparator has no device XPC"    [file join $cases wider.spice]   pair_pmos_latch XMA1 XPC
} message]
if {$status} {
    verdict cell_sizes "stopped: $message"
}
