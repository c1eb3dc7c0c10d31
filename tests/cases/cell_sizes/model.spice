*------------------------------------------------------------------------------
* model.spice: tail drawn as the other device type
*------------------------------------------------------------------------------

.subckt tail_pmos T CLKB VDD
XT T CLKB VDD VDD sg13_lv_nmos w=16u l=0.13u ng=1 m=1
.ends
