*------------------------------------------------------------------------------
* logic_switch.spice: reset switch of one integration or latch node
*------------------------------------------------------------------------------

.subckt logic_switch NODE CLKB VDD VSS
XRP NODE CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
