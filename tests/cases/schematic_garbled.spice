*------------------------------------------------------------------------------
* schematic_garbled.spice: device line with a stray word
*------------------------------------------------------------------------------

.subckt schematic_garbled GA DA S VDD
XMA1 DA GA S VDD sg13_lv_pmos w=1u junk
.ends
