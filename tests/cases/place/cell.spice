*------------------------------------------------------------------------------
* cell.spice: small cell for the port matching tests
*------------------------------------------------------------------------------

.subckt cell A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends

.subckt cell_ring A Y VDD VSS RING
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
