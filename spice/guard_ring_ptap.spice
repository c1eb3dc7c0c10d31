*------------------------------------------------------------------------------
* guard_ring_ptap.spice: lone substrate tap ring, no devices
*------------------------------------------------------------------------------

.subckt guard_ring_ptap VSS
.ends
