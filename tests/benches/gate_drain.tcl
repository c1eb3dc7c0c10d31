#------------------------------------------------------------------------------
# gate_drain.tcl: bare-finger gate-drain capacitance against a hand value
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests gate_drain]
cd $root
file mkdir $work
source [file join $root mag lib common.tcl]

set cell      pair_pmos_input
set model     sg13g2_lv_pmos_psp
set tolerance 0.35
set models    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

# A parameter of one model card, with pre_layout and ng given.  Values are
# numbers or quoted expressions of them.
proc model_value {text model name pre_layout} {
    set start [string first ".model $model " $text]
    if {$start < 0} {
        error "model $model not found"
    }
    set end [string first "\n.model " $text [expr {$start + 1}]]
    set card [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    if {![regexp "\[\\s+\]$name\\s*=\\s*('\[^'\]*'|\\S+)" $card -> value]} {
        error "$name not found in $model"
    }
    set value [string map [list ' "" pre_layout $pre_layout ng 1] $value]
    if {![regexp {^[-+0-9.eE*/() ]+$} $value] || [catch {expr $value} number]} {
        error "$name of $model reads '$value'"
    }
    return $number
}

#------------------------------------------------------------------------------
# Hand calculation and simulation
#------------------------------------------------------------------------------

# In saturation the channel charge belongs to the source, so the gate-drain
# capacitance of a finger is its drain overlap, eps W lov / toxov, plus the
# outer fringe, CFRW for each micron of width.  In fF for count fingers.
proc hand_gd {count w lov toxov epsr cfrw} {
    set overlap [expr {8.854e-12 * $epsr * $w * 1e-6 * $lov / $toxov}]
    set fringe  [expr {$cfrw * $w}]
    return [expr {$count * ($overlap + $fringe) * 1e15}]
}

# The same fingers alone at tt and the pair bench's bias, with AC on the
# drain; in fF
proc simulated_gd {count w l} {
    global work models
    set deck "* bare fingers, gate-drain capacitance
.lib $models/cornerMOSlv.lib mos_tt
.temp 27
Vs s 0 1.2
Vg g 0 0.6
Vd d 0 dc 0.3 ac 1
Xf d g s s sg13_lv_pmos w=${w}u l=${l}u ng=1 m=$count pre_layout=0
.control
set num_threads=1
ac lin 1 1meg 1meg
let gd = 1e15*abs(imag(i(Vg)))/(2*pi*1e6)
print gd
.endc
.end
"
    set path [file join $work bare.sp]
    write_file $path $deck
    set output [run_kit_deck $path]
    if {![regexp -line {^gd = (\S+)} $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no gd"
    }
    return $value
}

#------------------------------------------------------------------------------
# Cases on the procedures
#------------------------------------------------------------------------------

set sample ".model m_one psp103va type = -1\n+ lov = '2.5e-08 -((1-pre_layout)*8e-09 )' cfrw = '1e-16 / ng'\n+ toxovdo = 2e-09\n.model m_two psp103va\n+ lov = 3e-08\n"
verdict value_expression [expr {abs([model_value $sample m_one lov 0] - 1.7e-8) < 1e-20 ? "" : "wrong value"}]
verdict value_pre_layout [expr {abs([model_value $sample m_one lov 1] - 2.5e-8) < 1e-20 ? "" : "wrong value"}]
verdict value_own_card [expr {abs([model_value $sample m_two lov 0] - 3e-8) < 1e-20 ? "" : "read another card"}]
verdict value_missing [expr {[catch {model_value $sample m_two cfrw 0}] ? "" : "accepted"}]
verdict model_missing [expr {[catch {model_value $sample m_three lov 0}] ? "" : "accepted"}]
verdict value_garbled [expr {[catch {model_value ".model m psp\n+ lov = 2x-9\n" m lov 0}] ? "" : "accepted"}]
foreach {name ratio expected} {just_inside_high 1.349 1 just_past_high 1.351 0 just_inside_low 0.651 1 just_past_low 0.649 0} {
    verdict agrees_$name [expr {[agrees [expr {$ratio * 2.0}] 2.0 $tolerance] == $expected ? "" : "ratio $ratio judged wrongly"}]
}
verdict agrees_half [expr {[agrees 1.0 2.0 $tolerance] ? "half accepted" : ""}]
verdict agrees_double [expr {[agrees 4.0 2.0 $tolerance] ? "double accepted" : ""}]

# 1 um of width, 10 nm of overlap under 2 nm of oxide: 0.173 fF, and
# 0.1 fF of fringe
set value [hand_gd 1 1.0 10e-9 2e-9 3.9 1e-16]
verdict hand_unit [expr {abs($value - 0.27266) < 1e-4 ? "" : "gave $value fF"}]

#------------------------------------------------------------------------------
# The input pair's fingers
#------------------------------------------------------------------------------

if {[catch {
    set text [read_file [file join $models sg13g2_moslv_parm.lib]]
    set lov   [model_value $text $model lov 0]
    set toxov [model_value $text $model toxovdo 0]
    set epsr  [model_value $text $model epsroxo 0]
    set cfrw  [model_value $text $model cfrw 0]
    lassign [half_fingers [file join $root spice $cell.spice] $cell] count w l
    set hand [hand_gd $count $w $lov $toxov $epsr $cfrw]
    set simulated [simulated_gd $count $w $l]
} message]} {
    verdict bare_fingers "could not run: $message"
} else {
    puts [format "figures: lov %.4g m, toxov %.3g m, cfrw %.3g F/um, hand %.4f fF, simulated %.4f fF" \
        $lov $toxov $cfrw $hand $simulated]
    verdict bare_fingers [expr {[agrees $simulated $hand $tolerance] ? "" : \
        [format "simulated %.4f fF against %.4f fF by hand" $simulated $hand]}]
}
exit 0
