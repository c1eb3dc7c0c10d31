*------------------------------------------------------------------------------
* pair_pmos_input.spice: comparator input pair, PMOS, eight fingers a side
*------------------------------------------------------------------------------

.subckt pair_pmos_input GA GB DA DB S VDD VSS
XMA1 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA2 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA3 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA4 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA5 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA6 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA7 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMA8 DA GA S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB1 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB2 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB3 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB4 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB5 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB6 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB7 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
XMB8 DB GB S VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
.ends
