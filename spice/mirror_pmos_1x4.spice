*------------------------------------------------------------------------------
* mirror_pmos_1x4.spice: PMOS bias mirror, 1:4 about one reference unit
*------------------------------------------------------------------------------

.subckt mirror_pmos_1x4 IN OUT VDD VSS
XR1 IN IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO1 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO2 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO3 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO4 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends
