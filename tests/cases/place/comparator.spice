*------------------------------------------------------------------------------
* comparator.spice: stand-in comparator for the port matching tests
*------------------------------------------------------------------------------

.subckt comparator VDD VSS IN OUT
XA1   MID  IN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA2   MID  IN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XB1   OUT  MID  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB2   OUT  MID  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XC1   OUT  IN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xsub  IN OUT VDD VSS cell
.ends
