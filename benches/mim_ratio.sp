* mim_ratio.sp: group capacitance and binary ratios of the MIM arrays
*------------------------------------------------------------------------------

* Each copy of a cell has one group port driven with 1 V of AC, its top
* node held by a 0 V source that measures the current, and every other
* port on a quiet node.  The capacitance from a group to its top node is
* then |I| / (2 pi f).  The series pair of the trim LSB is measured from
* its switched plate PS0 or QS0, so the pair counts as one group.

Vquiet quiet 0 dc 0

* mim_4x4: TOP C0 C1 C2 C3 C4 VSS
Vtop_c0 top_c0 0 dc 0
Vtop_c1 top_c1 0 dc 0
Vtop_c2 top_c2 0 dc 0
Vtop_c3 top_c3 0 dc 0
Vtop_c4 top_c4 0 dc 0
Vdrv_c0 drv_c0 0 dc 0 ac 1
Vdrv_c1 drv_c1 0 dc 0 ac 1
Vdrv_c2 drv_c2 0 dc 0 ac 1
Vdrv_c3 drv_c3 0 dc 0 ac 1
Vdrv_c4 drv_c4 0 dc 0 ac 1
Xc0 top_c0 drv_c0 quiet  quiet  quiet  quiet  quiet mim_4x4
Xc1 top_c1 quiet  drv_c1 quiet  quiet  quiet  quiet mim_4x4
Xc2 top_c2 quiet  quiet  drv_c2 quiet  quiet  quiet mim_4x4
Xc3 top_c3 quiet  quiet  quiet  drv_c3 quiet  quiet mim_4x4
Xc4 top_c4 quiet  quiet  quiet  quiet  drv_c4 quiet mim_4x4

* mim_trim: P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS
Vtop_p0 top_p0 0 dc 0
Vtop_p1 top_p1 0 dc 0
Vtop_p2 top_p2 0 dc 0
Vtop_p3 top_p3 0 dc 0
Vtop_q0 top_q0 0 dc 0
Vtop_q1 top_q1 0 dc 0
Vtop_q2 top_q2 0 dc 0
Vtop_q3 top_q3 0 dc 0
Vdrv_p0 drv_p0 0 dc 0 ac 1
Vdrv_p1 drv_p1 0 dc 0 ac 1
Vdrv_p2 drv_p2 0 dc 0 ac 1
Vdrv_p3 drv_p3 0 dc 0 ac 1
Vdrv_q0 drv_q0 0 dc 0 ac 1
Vdrv_q1 drv_q1 0 dc 0 ac 1
Vdrv_q2 drv_q2 0 dc 0 ac 1
Vdrv_q3 drv_q3 0 dc 0 ac 1
Xp0 top_p0 quiet  drv_p0 quiet  quiet  quiet  quiet  quiet  quiet  quiet  quiet mim_trim
Xp1 top_p1 quiet  quiet  drv_p1 quiet  quiet  quiet  quiet  quiet  quiet  quiet mim_trim
Xp2 top_p2 quiet  quiet  quiet  drv_p2 quiet  quiet  quiet  quiet  quiet  quiet mim_trim
Xp3 top_p3 quiet  quiet  quiet  quiet  drv_p3 quiet  quiet  quiet  quiet  quiet mim_trim
Xq0 quiet  top_q0 quiet  quiet  quiet  quiet  drv_q0 quiet  quiet  quiet  quiet mim_trim
Xq1 quiet  top_q1 quiet  quiet  quiet  quiet  quiet  drv_q1 quiet  quiet  quiet mim_trim
Xq2 quiet  top_q2 quiet  quiet  quiet  quiet  quiet  quiet  drv_q2 quiet  quiet mim_trim
Xq3 quiet  top_q3 quiet  quiet  quiet  quiet  quiet  quiet  quiet  drv_q3 quiet mim_trim

* The inner node of each series pair sees only capacitors, so a large
* shunt to ground gives the operating point.  It loads the node by about
* 1e-5 of its reactance at 1 MHz.
.option rshunt=1e13

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

foreach group c0 c1 c2 c3 c4 p0 p1 p2 p3 q0 q1 q2 q3
  let cap_$group = abs(i(vtop_$group))/omega
  let ff = 1e15*cap_$group
  echo "{$group}_ff = $&ff"
end

* ratios to the one-unit group of each array, and the ideal multiples
let ratio_c0 = cap_c0/cap_c1
let ratio_c2 = cap_c2/cap_c1
let ratio_c3 = cap_c3/cap_c1
let ratio_c4 = cap_c4/cap_c1
let ratio_p0 = cap_p0/cap_p1
let ratio_p2 = cap_p2/cap_p1
let ratio_p3 = cap_p3/cap_p1
let ratio_q0 = cap_q0/cap_q1
let ratio_q2 = cap_q2/cap_q1
let ratio_q3 = cap_q3/cap_q1
let ideal_c0 = 1
let ideal_c2 = 2
let ideal_c3 = 4
let ideal_c4 = 8
let ideal_p0 = 0.5
let ideal_p2 = 2
let ideal_p3 = 4
let ideal_q0 = 0.5
let ideal_q2 = 2
let ideal_q3 = 4

let worst = -1
foreach group c0 c2 c3 c4 p0 p2 p3 q0 q2 q3
  let ratio = ratio_$group
  echo "{$group}_ratio = $&ratio"
  let error = 100*abs(ratio/ideal_$group - 1)
  if error > worst
    let worst = error
  end
end
echo "ratio_error_pct = $&worst"

let mismatch = -1
foreach bit 0 1 2 3
  let difference = 100*abs(cap_p$bit - cap_q$bit)/(0.5*(cap_p$bit + cap_q$bit))
  if difference > mismatch
    let mismatch = difference
  end
end
echo "pq_mismatch_pct = $&mismatch"
.endc

.end
