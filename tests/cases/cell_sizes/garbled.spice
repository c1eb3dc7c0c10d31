*------------------------------------------------------------------------------
* garbled.spice: tail with an unreadable width
*------------------------------------------------------------------------------

.subckt tail_pmos T CLKB VDD
XT T CLKB VDD VDD sg13_lv_pmos w=sixteen l=0.13u ng=1 m=1
.ends
