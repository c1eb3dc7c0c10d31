*------------------------------------------------------------------------------
* trim_group_1.spice: enable inverter and plate switches of trim group 1
*------------------------------------------------------------------------------

.subckt trim_group_1 EN PF PS NODE VDD VSS
XPN1 PF EN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI1 PF EN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS1 PS EN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPT1 PS PF NODE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
