*------------------------------------------------------------------------------
* garbled.spice: trim group with an unreadable width
*------------------------------------------------------------------------------

.subckt trim_group_0 EN PF PS NODE VDD VSS
XPN0 PF EN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI0 PF EN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS0 PS EN VSS  VSS sg13_lv_nmos w=0.1x5u l=0.13u ng=1 m=1
XPT0 PS PF NODE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
