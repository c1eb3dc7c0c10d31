*------------------------------------------------------------------------------
* unsized.spice: switch with no width
*------------------------------------------------------------------------------

.subckt logic_switch NODE CLKB VDD VSS
XRP NODE CLKB VSS VSS sg13_lv_nmos l=0.13u ng=1 m=1
.ends
