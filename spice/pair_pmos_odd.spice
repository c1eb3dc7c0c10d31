*------------------------------------------------------------------------------
* pair_pmos_odd.spice: PMOS common-centroid pair, three fingers a row
*------------------------------------------------------------------------------

.subckt pair_pmos_odd GA GB DA DB S VDD VSS
XMA1 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA2 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA3 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA4 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA5 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMA6 DA GA S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB1 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB2 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB3 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB4 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB5 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMB6 DB GB S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
