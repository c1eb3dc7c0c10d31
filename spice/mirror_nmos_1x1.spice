*------------------------------------------------------------------------------
* mirror_nmos_1x1.spice: NMOS bias mirror, 1:1 from two units a side
*------------------------------------------------------------------------------

.subckt mirror_nmos_1x1 IN OUT VSS
XR1 IN IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XR2 IN IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO1 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO2 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
.ends
