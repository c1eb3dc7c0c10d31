*------------------------------------------------------------------------------
* comparator.spice: clocked StrongARM comparator with capacitive offset trim
*------------------------------------------------------------------------------

* The input pair, the NMOS latch pair and the trim capacitors are the
* primitive cells pair_pmos_input, pair_nmos_min and mim_trim.  P and Q and
* the latch outputs XA and XB sit at VSS while CLK is low.

.subckt comparator VDD VSS CLK INP INN TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0]
+ TRIMQ[3] TRIMQ[2] TRIMQ[1] TRIMQ[0] OUT OUTB

* clock buffer: CLKI follows CLK, CLKB is its slow-edged inverse
XC1    CLKN  CLK   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC2    CLKN  CLK   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XC3    CLKI  CLKN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC4    CLKI  CLKN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XC5    CLKB  CLKI  VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XC6    CLKB  CLKI  VDD VDD sg13_lv_pmos w=0.9u l=1.5u ng=1 m=1

* StrongARM core
XT     T     CLKB  VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1
Xpair  INP INN P Q T VDD VSS pair_pmos_input
XPA    XA    XB    P   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPB    XB    XA    Q   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xlatch XB XA XA XB VSS VSS pair_nmos_min
XRP    P     CLKB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRQ    Q     CLKB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRA    XA    CLKB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRB    XB    CLKB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* XA and XB drive only an inverter each, so the held decision never loads
* them unequally; the NAND latch holds while both inverters are high.
XIA1   XAN   XA    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIA2   XAN   XA    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIB1   XBN   XB    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIB2   XBN   XB    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLA1   OUT   XBN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLA2   OUT   OUTB  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLA3   OUT   XBN   LA   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XLA4   LA    OUTB  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XLB1   OUTB  XAN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLB2   OUTB  OUT   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLB3   OUTB  XAN   LB   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XLB4   LB    OUT   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* trim capacitors: an enabled group has its plate switched to VSS, and
* every other group its plate tied to its own node through the switch that
* the group's inverter drives.  The NMOS alone ties an unused plate to P or
* Q up to VDD less a threshold, beyond the level at which the latch has
* decided.
Xcaps  P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS mim_trim
XPN0   PF0  TRIMP[0] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI0   PF0  TRIMP[0] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS0   PS0  TRIMP[0] VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPT0   PS0  PF0      P    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPN1   PF1  TRIMP[1] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI1   PF1  TRIMP[1] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS1   PS1  TRIMP[1] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPT1   PS1  PF1      P    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPN2   PF2  TRIMP[2] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI2   PF2  TRIMP[2] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS2   PS2  TRIMP[2] VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPT2   PS2  PF2      P    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPN3   PF3  TRIMP[3] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI3   PF3  TRIMP[3] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPS3   PS3  TRIMP[3] VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XPT3   PS3  PF3      P    VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XQN0   QF0  TRIMQ[0] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQI0   QF0  TRIMQ[0] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XQS0   QS0  TRIMQ[0] VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XQT0   QS0  QF0      Q    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XQN1   QF1  TRIMQ[1] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQI1   QF1  TRIMQ[1] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XQS1   QS1  TRIMQ[1] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQT1   QS1  QF1      Q    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQN2   QF2  TRIMQ[2] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQI2   QF2  TRIMQ[2] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XQS2   QS2  TRIMQ[2] VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XQT2   QS2  QF2      Q    VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XQN3   QF3  TRIMQ[3] VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQI3   QF3  TRIMQ[3] VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XQS3   QS3  TRIMQ[3] VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XQT3   QS3  QF3      Q    VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
