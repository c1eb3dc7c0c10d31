*------------------------------------------------------------------------------
* schematic_pair.spice: PMOS pair and a bias cell for the reader
*------------------------------------------------------------------------------

* pair, one finger a device
.subckt schematic_pair GA GB DA DB S VDD
XMA1 DA GA S VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XMA2 DA GA S VDD sg13_lv_pmos w=1u
+ l=130n ng=1 m=1
* half b
XMB1 DB GB S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB2 DB GB S VDD sg13_lv_pmos w=1u
  + l=130n ng=1 m=1
.ends

* bias, unrelated to the pair
.subckt schematic_bias BIAS VSS
XMA1 BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends
