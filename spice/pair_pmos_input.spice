*------------------------------------------------------------------------------
* pair_pmos_input.spice: comparator input pair, PMOS, four fingers a side
*------------------------------------------------------------------------------

.subckt pair_pmos_input GA GB DA DB S VDD VSS
XMA1 DA GA S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMA2 DA GA S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMA3 DA GA S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMA4 DA GA S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB1 DB GB S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB2 DB GB S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB3 DB GB S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB4 DB GB S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
