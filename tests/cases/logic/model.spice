*------------------------------------------------------------------------------
* model.spice: switch drawn as the other device type
*------------------------------------------------------------------------------

.subckt logic_switch NODE CLKB VDD VSS
XRP NODE CLKB VSS VSS sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
