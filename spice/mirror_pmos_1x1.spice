*------------------------------------------------------------------------------
* mirror_pmos_1x1.spice: PMOS bias mirror, 1:1 from two units a side
*------------------------------------------------------------------------------

.subckt mirror_pmos_1x1 IN OUT VDD VSS
XR1 IN IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XR2 IN IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO1 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XO2 OUT IN VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends
