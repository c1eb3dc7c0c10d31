*------------------------------------------------------------------------------
* wider.spice: inverter with an NMOS 5 nm too wide
*------------------------------------------------------------------------------

.subckt logic_inv A Y VDD VSS
XIA1 Y A VSS VSS sg13_lv_nmos w=0.305u l=0.13u ng=1 m=1
XIA2 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
