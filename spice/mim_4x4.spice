*------------------------------------------------------------------------------
* mim_4x4.spice: 4-bit binary MIM array with a dummy LSB
*------------------------------------------------------------------------------

* The ring of dummy units, both plates on VSS, is left out: LVS drops a
* device whose terminals share one net.

.subckt mim_4x4 TOP C0 C1 C2 C3 C4 VSS
XC0   TOP C0 cap_cmim w=1.15u l=1.15u m=1
XC1   TOP C1 cap_cmim w=1.15u l=1.15u m=1
XC2a  TOP C2 cap_cmim w=1.15u l=1.15u m=1
XC2b  TOP C2 cap_cmim w=1.15u l=1.15u m=1
XC3a  TOP C3 cap_cmim w=1.15u l=1.15u m=1
XC3b  TOP C3 cap_cmim w=1.15u l=1.15u m=1
XC3c  TOP C3 cap_cmim w=1.15u l=1.15u m=1
XC3d  TOP C3 cap_cmim w=1.15u l=1.15u m=1
XC4a  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4b  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4c  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4d  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4e  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4f  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4g  TOP C4 cap_cmim w=1.15u l=1.15u m=1
XC4h  TOP C4 cap_cmim w=1.15u l=1.15u m=1
.ends
