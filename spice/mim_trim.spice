*------------------------------------------------------------------------------
* mim_trim.spice: offset trim capacitors of nodes P and Q
*------------------------------------------------------------------------------

* Units a line, top plate first, except the fixed capacitance of each
* node, whose count is the m of one line below; the layout reads it and
* both unit sizes from here.  The two units of each LSB are smaller than
* the rest (see the primitive guide).  The dummy units, both plates on VSS,
* are left out: LVS drops a device whose terminals share one net.

.subckt mim_trim P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS
XFP   P VSS mim_trim_fixed
XFQ   Q VSS mim_trim_fixed
XP0a  PM P cap_cmim w=1.15u l=1.15u m=1
XP0b  PM PS0 cap_cmim w=1.15u l=1.15u m=1
XP1   P PS1 cap_cmim w=1.22u l=1.22u m=1
XP2a  P PS2 cap_cmim w=1.22u l=1.22u m=1
XP2b  P PS2 cap_cmim w=1.22u l=1.22u m=1
XP3a  P PS3 cap_cmim w=1.22u l=1.22u m=1
XP3b  P PS3 cap_cmim w=1.22u l=1.22u m=1
XP3c  P PS3 cap_cmim w=1.22u l=1.22u m=1
XP3d  P PS3 cap_cmim w=1.22u l=1.22u m=1
XQ0a  QM Q cap_cmim w=1.15u l=1.15u m=1
XQ0b  QM QS0 cap_cmim w=1.15u l=1.15u m=1
XQ1   Q QS1 cap_cmim w=1.22u l=1.22u m=1
XQ2a  Q QS2 cap_cmim w=1.22u l=1.22u m=1
XQ2b  Q QS2 cap_cmim w=1.22u l=1.22u m=1
XQ3a  Q QS3 cap_cmim w=1.22u l=1.22u m=1
XQ3b  Q QS3 cap_cmim w=1.22u l=1.22u m=1
XQ3c  Q QS3 cap_cmim w=1.22u l=1.22u m=1
XQ3d  Q QS3 cap_cmim w=1.22u l=1.22u m=1
.ends

* fixed capacitance of one node
.subckt mim_trim_fixed X VSS
XF    X VSS cap_cmim w=1.22u l=1.22u m=1
.ends
