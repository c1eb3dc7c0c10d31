*------------------------------------------------------------------------------
* pair_nmos_latch.spice: latch cross-coupled pair size, NMOS, four fingers a side
*------------------------------------------------------------------------------

.subckt pair_nmos_latch GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA2 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA3 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA4 DA GA S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB1 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB3 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 DB GB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
