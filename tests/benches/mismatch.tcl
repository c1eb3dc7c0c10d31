#------------------------------------------------------------------------------
# mismatch.tcl: input pair offset sigma against a hand calculation
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

set work [file join $root build tests mismatch]
cd $root
file mkdir $work
source [file join $root mag lib common.tcl]

set cell      pair_pmos_input
set corners   {tt ff_hot}
set tolerance 0.25
set models    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

# Mismatch coefficient by its .param name in the kit's model file
proc coefficient {text name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "coefficient $name not found"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "coefficient $name reads '$value'"
    }
    return $value
}

# Process and temperature of a named corner in the locked limits file
proc corner {text name} {
    foreach block [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] {
        if {![regexp -line "^name\\s*=\\s*\"$name\"" $block]} continue
        if {![regexp -line {^process\s*=\s*"(\w+)"} $block -> process] ||
            ![regexp -line {^temp\s*=\s*(-?[0-9.]+)} $block -> temp] ||
            ![regexp -line {^vdd\s*=\s*([0-9.]+)} $block -> vdd]} {
            error "corner $name lacks process, temp or vdd"
        }
        return [list $process $temp $vdd]
    }
    error "corner $name not found"
}

#------------------------------------------------------------------------------
# Hand calculation
#------------------------------------------------------------------------------

# Nominal finger at the bench's bias, and the same finger with the gate
# 1 mV lower, 1 nm longer and 1 nm wider, all in one operating point.
proc sensitivities {process temp vdd w l} {
    global work models
    set finger "sg13_lv_pmos w=${w}u l=${l}u ng=1 m=1"
    set wider  "sg13_lv_pmos w=[expr {$w + 0.001}]u l=${l}u ng=1 m=1"
    set longer "sg13_lv_pmos w=${w}u l=[expr {$l + 0.001}]u ng=1 m=1"
    set deck "* pmos finger sensitivities
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
Vs s 0 $vdd
Vg g 0 [expr {$vdd / 2}]
Vl low 0 [expr {$vdd / 2 - 0.001}]
Vn dn 0 [expr {$vdd / 4}]
Vv dv 0 [expr {$vdd / 4}]
Vc dl 0 [expr {$vdd / 4}]
Vw dw 0 [expr {$vdd / 4}]
Xn dn g s s $finger
Xv dv low s s $finger
Xl dl g s s $longer
Xw dw g s s $wider
.control
set num_threads=1
op
let nominal = i(Vn)
let gate = i(Vv)
let length = i(Vc)
let width = i(Vw)
print nominal gate length width
.endc
.end
"
    set path [file join $work sensitivities_${process}_$temp.sp]
    write_file $path $deck
    set output [run_kit_deck $path]
    foreach name {nominal gate length width} {
        if {![regexp -line "^$name = (\\S+)" $output -> value($name)] ||
            ![string is double -strict $value($name)]} {
            error "ngspice printed no $name current"
        }
    }
    return [list [expr {abs($value(nominal))}] \
        [expr {abs($value(gate) - $value(nominal)) / 1e-3}] \
        [expr {abs($value(length) - $value(nominal)) / 1e-9}] \
        [expr {abs($value(width) - $value(nominal)) / 1e-9}]]
}

# Offset sigma in mV of a pair of count fingers a half.  Each finger draws
# its own threshold, mobility, length and width error, so the current error
# of a half grows with the square root of the count while its gm grows with
# the count.  The mobility factor scales the whole current, an upper bound
# where velocity saturation sets in.
proc hand_sigma {coefficients count w l current gm per_length per_width} {
    if {$gm <= 0 || $count < 1} {
        error "no transconductance or no finger"
    }
    set area [expr {$w * $l}]
    set terms [dict create \
        threshold [expr {$gm * [dict get $coefficients delvto] / sqrt($area)}] \
        mobility  [expr {$current * [dict get $coefficients factuo] / sqrt($area)}] \
        length    [expr {$per_length * [dict get $coefficients dl]}] \
        width     [expr {$per_width * [dict get $coefficients dw]}]]
    set scale [expr {sqrt(2.0 / $count) / $gm * 1e3}]
    set total 0.0
    dict for {name value} $terms {
        dict set terms $name [expr {$value * $scale}]
        set total [expr {$total + ($value * $scale) ** 2}]
    }
    dict set terms total [expr {sqrt($total)}]
    return $terms
}

# Monte Carlo sigma of the bench, as signoff prints it
proc simulated_sigma {output} {
    if {![regexp {vos_mv=[-0-9.e]+\.\.[-0-9.e]+\(sigma ([0-9.e+-]+)\)} $output -> sigma] ||
        ![string is double -strict $sigma]} {
        error "no vos_mv sigma in the simulation output"
    }
    return $sigma
}

#------------------------------------------------------------------------------
# Cases on the procedures
#------------------------------------------------------------------------------

set sample ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_dl_mm = 2e-9\n"
verdict coefficient_read [expr {[coefficient $sample sg13g2_lv_pmos_delvto_mm] == 0.0022 ? "" : "wrong value"}]
verdict coefficient_missing [expr {[catch {coefficient $sample sg13g2_lv_pmos_dw_mm}] ? "" : "accepted"}]
verdict coefficient_garbled [expr {[catch {coefficient ".param sg13g2_lv_pmos_dl_mm = 2x-9" sg13g2_lv_pmos_dl_mm}] ? "" : "accepted"}]
verdict corner_missing [expr {[catch {corner "\[\[corner\]\]\nname = \"tt\"\n" ff_hot}] ? "" : "accepted"}]
verdict sigma_missing [expr {[catch {simulated_sigma "mismatch tt mismatch: vos_mv=-1..1"}] ? "" : "accepted"}]
verdict sigma_read [expr {[simulated_sigma "m tt: vos_mv=-9.7..10.2(sigma 5.57)"] == 5.57 ? "" : "wrong value"}]
foreach {name ratio expected} {just_inside_high 1.249 1 just_past_high 1.251 0 just_inside_low 0.751 1 just_past_low 0.749 0} {
    verdict agrees_$name [expr {[agrees [expr {$ratio * 4.0}] 4.0 $tolerance] == $expected ? "" : "ratio $ratio judged wrongly"}]
}
verdict agrees_half [expr {[agrees 2.0 4.0 $tolerance] ? "half accepted" : ""}]
verdict agrees_double [expr {[agrees 8.0 4.0 $tolerance] ? "double accepted" : ""}]

# One finger of 1 um by 1 um with unit sensitivities: only the threshold term
set unit [dict create delvto 0.002 factuo 0 dl 0 dw 0]
set terms [hand_sigma $unit 2 1 1 1e-5 1e-4 0 0]
verdict hand_threshold_only [expr {abs([dict get $terms total] - 2.0) < 1e-9 ? "" : "gave [dict get $terms total] mV, not 2"}]

#------------------------------------------------------------------------------
# The pair at tt and ff 125 C
#------------------------------------------------------------------------------

set text [read_file [file join $models sg13g2_moslv_mismatch.lib]]
set coefficients [dict create]
foreach key {delvto factuo dl dw} {
    dict set coefficients $key [coefficient $text sg13g2_lv_pmos_${key}_mm]
}
puts "coefficients: $coefficients"
lassign [half_fingers [file join $root spice $cell.spice] $cell] count w l
set limits [read_file [file join $root signoff primitives.limits.toml]]

foreach name $corners {
    if {[catch {
        lassign [corner $limits $name] process temp vdd
        lassign [sensitivities $process $temp $vdd $w $l] current gm per_length per_width
        set terms [hand_sigma $coefficients $count $w $l $current $gm $per_length $per_width]
        set output [exec signoff sim signoff/primitives.toml mismatch --corner $name 2>@1]
        set simulated [simulated_sigma $output]
    } message]} {
        verdict pair_$name "could not run: $message"
        continue
    }
    set parts {}
    dict for {term value} $terms {
        lappend parts "$term [format %.2f $value]"
    }
    puts "figure: $name: simulated [format %.2f $simulated] mV, hand [join $parts {, }] mV"
    set ratio [expr {$simulated / [dict get $terms total]}]
    verdict pair_$name [expr {[agrees $simulated [dict get $terms total] $tolerance] ? "" :
        "simulated $simulated mV is [format %.2f $ratio] times the hand value"}]
}
