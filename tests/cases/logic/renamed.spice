*------------------------------------------------------------------------------
* renamed.spice: switch whose device the comparator does not hold
*------------------------------------------------------------------------------

.subckt logic_switch NODE CLKB VDD VSS
XRZ NODE CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
