*------------------------------------------------------------------------------
* shorter.spice: tail 5 nm shorter than XT
*------------------------------------------------------------------------------

.subckt tail_pmos T CLKB VDD
XT T CLKB VDD VDD sg13_lv_pmos w=16u l=0.125u ng=1 m=1
.ends
