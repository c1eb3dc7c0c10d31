*------------------------------------------------------------------------------
* pair_nmos_min.spice: NMOS pair at the smallest size the generator draws
*------------------------------------------------------------------------------

.subckt pair_nmos_min GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA2 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB1 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
