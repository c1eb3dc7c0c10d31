* pair_mismatch.sp: input offset of the comparator input pair
*------------------------------------------------------------------------------

* Integration-phase bias: source at VDD through the closed tail switch, gates
* at the 0.6 V common mode, drains at VDD/4 while P and Q charge.  The offset
* is the differential gate voltage at which both drain currents are equal.

Vsupply  supply  0 {vdd}
Vcommon  common  0 {vdd/2}
Vdiff    diff    0 0
Ega      ga common diff 0  0.5
Egb      gb common diff 0 -0.5
Vda      drain_a 0 {vdd/4}
Vdb      drain_b 0 {vdd/4}
Xpair    ga gb drain_a drain_b supply supply 0 pair_pmos_input

.control
set num_threads=1
dc Vdiff -0.08 0.08 0.0002
let unequal = i(Vda) - i(Vdb)
meas dc vos find v(diff) when unequal=0
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"
.endc

.end
