*------------------------------------------------------------------------------
* wider.spice: latch pair with half a 5 nm wider than XPA
*------------------------------------------------------------------------------

.subckt pair_pmos_latch GA GB DA DB SA SB VDD VSS
XMA1 DA GA SA VDD sg13_lv_pmos w=0.505u l=0.13u ng=1 m=1
XMB1 DB GB SB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
