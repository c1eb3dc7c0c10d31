*------------------------------------------------------------------------------
* pair_nmos_centroid.spice: NMOS common-centroid pair at a bias length
*------------------------------------------------------------------------------

.subckt pair_nmos_centroid GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMA2 DA GA S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMA3 DA GA S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMA4 DA GA S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMB1 DB GB S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMB2 DB GB S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMB3 DB GB S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMB4 DB GB S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
