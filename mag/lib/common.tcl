#------------------------------------------------------------------------------
# common.tcl: shared drawing helpers for the layout primitives
#------------------------------------------------------------------------------

namespace eval reach {
    variable grid     5
    variable devices  [dict create]
}

# Geometry is kept in integer nanometres and handed to Magic in microns.
proc reach::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc reach::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc reach::at {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc reach::draw {layer x1 y1 x2 y2} {
    reach::at $x1 $y1 $x2 $y2
    paint $layer
}

#------------------------------------------------------------------------------
# Layout rules
#------------------------------------------------------------------------------

# Spacings of the MOS generators in nm, each with the rule of the SG13G2
# layout rules that sets it.  Magic draws a via as a 0.2 um square that
# holds the cut and its side enclosure.
namespace eval reach {
    variable rules {
        via_half           100  "Via1 and Via2 width 0.19 um (V1.a, V2.a) with side enclosure, halved"
        via_end            145  "half the 0.19 um cut plus the 0.05 um endcap enclosure (V1.c1, M2.c1, M3.c1)"
        wire_half          100  "Metal2 and Metal3 width 0.2 um (M2.a, M3.a), halved"
        pad_height         320  "Metal1 gate pad that holds a Via1 with endcaps and meets the Metal1 area (M1.d)"
        pad_to_bus         350  "first bus centre past a gate pad, Metal3 half width and space (M3.a, M3.b) rounded up"
        bus_pitch          510  "Metal3 width and space (M3.a, M3.b), 0.1 um wider"
        strip_half_x       300  "Metal1 pad of a diffusion strip under its Via1, half width"
        strip_half_y       105  "the same pad, half height: Via1 with its Metal1 enclosure (V1.c)"
        landing_half_x     115  "Metal2 landing of a stacked Via1 and Via2, half width: Metal2 space (M2.b) to the gate risers beside it"
        landing_half_y     320  "the same landing, half height: Metal2 area (M2.d) with that width"
        tie_landing_half   200  "a lone Metal2 landing, 0.4 um square for the Metal2 area (M2.d)"
        cont_end            50  "Metal1 endcap enclosure of Cont (M1.c1)"
        strap_clear        600  "first Metal4 strap centre past the outermost strip, clear of its Metal2 riser"
        strap_pitch        420  "Metal4 width and space (M4.a, M4.b), 10 nm wider"
        break              210  "Activ space at a diffusion break (Act.b)"
        well_over          310  "NWell enclosure of P+ Activ (NW.c)"
    }
}

# Value of a key in a table of key, value and reason
proc reach::table_value {table name what} {
    foreach {key value about} $table {
        if {$key eq $name} { return $value }
    }
    error "reach: no $what named '$name'"
}

proc reach::rule {name} {
    variable rules
    return [reach::table_value $rules $name "layout rule"]
}

# Terminal shapes of a generator, nm to um
proc reach::shapes_um {terminals} {
    set result [dict create]
    dict for {net shapes} $terminals {
        dict set result $net [lmap shape $shapes {
            lassign $shape layer a b c d
            list $layer [reach::um $a] [reach::um $b] [reach::um $c] [reach::um $d]
        }]
    }
    return $result
}

# Via footprints of 0.2 um square, as Magic draws a single cut
proc reach::via {layer cx cy} {
    set half [reach::rule via_half]
    reach::draw $layer [expr {$cx - $half}] [expr {$cy - $half}] \
        [expr {$cx + $half}] [expr {$cy + $half}]
}

proc reach::pin {name layer x1 y1 x2 y2} {
    reach::at $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc reach::fail {who message} {
    error "$who: $message"
}

# Parameters
proc reach::options {who defaults arguments} {
    if {[llength $arguments] % 2} {
        reach::fail $who "parameters must come as name value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            reach::fail $who "unknown parameter '$key' (known: [dict keys $defaults])"
        }
        dict set result $key $value
    }
    return $result
}

proc reach::number {who name value minimum maximum {floor "the minimum"}} {
    if {![string is double -strict $value] || $value != $value} {
        reach::fail $who "$name '$value' is not a number"
    }
    if {$value < $minimum - 1e-9} {
        reach::fail $who "$name $value um is under $floor of $minimum um"
    }
    if {$value > $maximum + 1e-9} {
        reach::fail $who "$name $value um is over the maximum of $maximum um"
    }
    variable grid
    if {[reach::nm $value] % $grid || abs([reach::nm $value] - $value * 1000.0) > 1e-3} {
        reach::fail $who "$name $value um is off the ${grid} nm grid"
    }
}

proc reach::integer {who name value minimum maximum} {
    if {![string is integer -strict $value]} {
        reach::fail $who "$name '$value' is not a whole number"
    }
    if {$value < $minimum || $value > $maximum} {
        reach::fail $who "$name $value is outside $minimum to $maximum"
    }
}

proc reach::choice {who name value allowed} {
    if {$value ni $allowed} {
        reach::fail $who "$name '$value' is not one of: [join $allowed {, }]"
    }
}

# Type, finger size, dummies and origin of a MOS row generator
proc reach::mos_check {who p} {
    reach::choice  $who type    [dict get $p type]    {nmos pmos}
    reach::number  $who width   [dict get $p width]   0.15 20.0 "the kit minimum"
    if {[dict get $p width] < 0.3 - 1e-9} {
        reach::fail $who "width [dict get $p width] um is under 0.3 um, the narrowest finger drawn here without a dogbone contact"
    }
    reach::number  $who length  [dict get $p length]  0.13 10.0 "the kit minimum"
    reach::integer $who dummies [dict get $p dummies] 1 4
    if {[llength [dict get $p origin]] != 2} {
        reach::fail $who "origin must be an x y pair in um"
    }
    foreach value [dict get $p origin] {
        reach::number $who origin $value -10000.0 10000.0
    }
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

# Generates a kit cell as a definition of its own and measures it in its
# own coordinates: the cell box and the box of every named layer group.
# Returns def, cell and the groups in nm.
proc reach::kit_cell {generator probe parameters {groups {}}} {
    set parent [cellname list self]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $probe {*}$parameters
    set def [instance list celldef $probe]
    select cell $probe
    delete
    select clear

    load $def
    select top cell
    set info [dict create def $def cell [lmap v [box values] {reach::nm $v}]]
    foreach {name layers} $groups {
        select top cell
        select area $layers
        dict set info $name [lmap v [select bbox] {reach::nm $v}]
        select clear
    }
    load $parent
    select top cell
    select clear
    return $info
}

# One finger of sg13_lv_nmos or sg13_lv_pmos from the kit generator, with
# the gate contact above (top) or below (bottom) the channel.  Two contact
# columns widen the source and drain so that every gate can carry its own
# via next to the Metal2 of the diffusion strips.
proc reach::device {type width length contact} {
    variable devices
    set key [list $type $width $length $contact]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }

    set generator sg13_lv_$type
    set parameters [dict merge [sg13g2::${generator}_defaults] [list \
        w $width l $length nf 1 m 1 guard 0 full_metal 1 ccols 2 \
        viasrc 0 viadrn 0 viagate 0 doports 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]]
    set d [string index $type 0]
    set info [reach::kit_cell $generator reach_probe_[dict size $devices] $parameters \
        [list gate $type diffusion "${d}diff,${d}diffc" contacts ${d}diffc polycont polycont]]

    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $info contacts] cx1 cy1 cx2 cy2
    dict set info gate_x     [expr {($gx1 + $gx2) / 2}]
    dict set info centre_y   [expr {($dy1 + $dy2) / 2}]
    dict set info half_width [expr {($dx2 - $dx1) / 2}]
    dict set info half_height [expr {($dy2 - $dy1) / 2}]
    dict set info contact_y  [list [expr {$cy1 - ($dy1 + $dy2) / 2}] [expr {$cy2 - ($dy1 + $dy2) / 2}]]
    # contact columns are 0.5 um wide, so the shared-diffusion pitch is
    # twice the gate-to-contact-centre distance
    dict set info pitch [expr {$cx2 - $cx1 - 500}]
    dict set devices $key $info
    return $info
}

# Place a finger with its gate centre at x and its diffusion centre at y.
proc reach::place {info x y} {
    lassign [dict get $info cell] cx1 cy1
    set llx [expr {$x - [dict get $info gate_x] + $cx1}]
    set lly [expr {$y - [dict get $info centre_y] + $cy1}]
    box values [um $llx] [um $lly] [um $llx] [um $lly]
    getcell [dict get $info def]
    select clear
}

#------------------------------------------------------------------------------
# Schematic sizes
#------------------------------------------------------------------------------

proc reach::spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} { return [expr {double($mantissa)}] }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "spice: cannot read the value '$text'"
}

# Text of a SPICE file with its continuation lines joined
proc reach::spice_text {path} {
    if {![file readable $path]} {
        error "spice: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text { } text
    return $text
}

# Devices of one subcircuit: a list of dicts with name, nodes, model and
# the numeric parameters (w and l in microns).
proc reach::schematic {path cell} {
    set text [reach::spice_text $path]

    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match -nocase x* $first]} continue

        set nodes {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] [spice_value $value]
            } elseif {[dict size $params] == 0} {
                lappend nodes $word
            } else {
                error "spice: cannot read '$word' in $path"
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        foreach size {w l} {
            if {[dict exists $params $size]} {
                dict set params $size [expr {[dict get $params $size] * 1e6}]
            }
        }
        lappend result [dict create name [lindex $words 0] nodes $nodes \
            model $model params $params]
    }
    if {!$found} {
        error "spice: no subcircuit $cell in $path"
    }
    return $result
}

# Port list of a subcircuit
proc reach::subckt_ports {path cell} {
    set text [reach::spice_text $path]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            return [lrange $words 2 end]
        }
    }
    error "spice: no subcircuit $cell in $path"
}
