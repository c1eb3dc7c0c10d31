*------------------------------------------------------------------------------
* shorter.spice: long inverter with its PMOS 5 nm too short
*------------------------------------------------------------------------------

.subckt logic_inv_long A Y VDD VSS
XC5 Y A VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XC6 Y A VDD VDD sg13_lv_pmos w=0.9u l=1.495u ng=1 m=1
.ends
