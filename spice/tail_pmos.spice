*------------------------------------------------------------------------------
* tail_pmos.spice: comparator tail switch, PMOS, clocked by CLKB
*------------------------------------------------------------------------------

.subckt tail_pmos T CLKB VDD
XT T CLKB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1
.ends
