*------------------------------------------------------------------------------
* trim_group_2.spice: enable inverter and plate switches of trim group 2
*------------------------------------------------------------------------------

.subckt trim_group_2 EN PF PS NODE VDD VSS
XPN2 PF EN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI2 PF EN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS2 PS EN VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPT2 PS PF NODE VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
