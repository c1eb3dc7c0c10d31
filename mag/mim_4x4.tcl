#------------------------------------------------------------------------------
# mim_4x4.tcl: 4-bit binary MIM array with a dummy LSB
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib cells.tcl]

# Top row first.  C4 and C3 share the centre, C2 sits on the diagonal and
# the two single units face each other across it.  The mark after a group
# names the side of its stub.  C0 leaves through the spine zone like C1,
# so that both single units see the same wiring.
set groups {
    C0 {TOP C0}
    C1 {TOP C1}
    C2 {TOP C2}
    C3 {TOP C3}
    C4 {TOP C4}
}
set map {
    {C3< C4< C0> C4<}
    {C3< C4< C2< C4<}
    {C4< C2> C4< C3>}
    {C4< C1> C4< C3>}
}

reach::run {
    reach::build_mim mim_4x4 unit 1.15 map $map groups $groups dummy VSS \
        spines {TOP bottom} buses inside clearance 0.5 zones {C0 bottom}
}
