*------------------------------------------------------------------------------
* renamed.spice: latch pair without its device XMB1
*------------------------------------------------------------------------------

.subckt pair_pmos_latch GA GB DA DB SA SB VDD VSS
XMA1 DA GA SA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB2 DB GB SB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
