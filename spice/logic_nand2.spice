*------------------------------------------------------------------------------
* logic_nand2.spice: two-input NAND, one half of the output latch
*------------------------------------------------------------------------------

.subckt logic_nand2 A B Y VDD VSS
XLA1 Y  A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLA2 Y  B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLA3 Y  A LA  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XLA4 LA B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
