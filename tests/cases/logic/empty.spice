*------------------------------------------------------------------------------
* empty.spice: switch with no device
*------------------------------------------------------------------------------

.subckt logic_switch NODE CLKB VDD VSS
.ends
