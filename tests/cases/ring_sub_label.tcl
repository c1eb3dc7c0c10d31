#------------------------------------------------------------------------------
# ring_sub_label.tcl: intact ring with a subcell port label on its metal
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]

# A subcell's port label names that cell's port, not the net of the cell
# that places it, so the ring stays on VSS alone.
proc sub_label_case {name} {
    nmos_case $name
    load ${name}_port -silent
    reach::draw metal1 0 0 200 200
    reach::pin S metal1 0 0 200 200
    load $name
    select top cell
    lassign [lmap value [box values] {reach::nm $value}] x1 y1 x2 y2
    box values 0 0 0 0
    getcell ${name}_port child 0 0 parent [reach::um [expr {$x1 + 100}]] \
        [reach::um [expr {($y1 + $y2) / 2 - 100}]]
    select top cell
    gds write [reach::output $name {build tests checks}]
}

case_run {sub_label_case ring_sub_label}
