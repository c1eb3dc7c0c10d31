*------------------------------------------------------------------------------
* guard_ring_ntap.spice: lone well tap ring, no devices
*------------------------------------------------------------------------------

.subckt guard_ring_ntap VDD
.ends
