*------------------------------------------------------------------------------
* trim_group_3.spice: enable inverter and plate switches of trim group 3
*------------------------------------------------------------------------------

.subckt trim_group_3 EN PF PS NODE VDD VSS
XPN3 PF EN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI3 PF EN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS3 PS EN VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPT3 PS PF NODE VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
