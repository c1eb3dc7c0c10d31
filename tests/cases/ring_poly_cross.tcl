#------------------------------------------------------------------------------
# ring_poly_cross.tcl: GatPoly strip across the ring diffusion
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] ring_draw.tcl]
case_run {nmos_case ring_poly_cross cross 1}
