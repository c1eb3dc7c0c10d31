*------------------------------------------------------------------------------
* mirror_nmos_1x4.spice: NMOS bias mirror, 1:4 about one reference unit
*------------------------------------------------------------------------------

.subckt mirror_nmos_1x4 IN OUT VSS
XR1 IN IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO1 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO2 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO3 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
XO4 OUT IN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
.ends
