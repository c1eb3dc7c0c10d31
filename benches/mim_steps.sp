* mim_steps.sp: on-minus-off trim capacitance of mim_trim at every code
*------------------------------------------------------------------------------

* Each copy of mim_trim holds one code of one side as the comparator's
* switches set it: a used plate net on VSS and an unused one tied to its
* own node.  The node is driven with 1 V of AC and every other net is on
* ground, so |I| / (2 pi f) is the capacitance that the node sees at that
* code, parasitics of the plate nets included.

* node drives
Vp0   p0   0 dc 0 ac 1
Vp1   p1   0 dc 0 ac 1
Vp2   p2   0 dc 0 ac 1
Vp3   p3   0 dc 0 ac 1
Vp4   p4   0 dc 0 ac 1
Vp5   p5   0 dc 0 ac 1
Vp6   p6   0 dc 0 ac 1
Vp7   p7   0 dc 0 ac 1
Vp8   p8   0 dc 0 ac 1
Vp9   p9   0 dc 0 ac 1
Vp10  p10  0 dc 0 ac 1
Vp11  p11  0 dc 0 ac 1
Vp12  p12  0 dc 0 ac 1
Vp13  p13  0 dc 0 ac 1
Vp14  p14  0 dc 0 ac 1
Vp15  p15  0 dc 0 ac 1

Vq0   q0   0 dc 0 ac 1
Vq1   q1   0 dc 0 ac 1
Vq2   q2   0 dc 0 ac 1
Vq3   q3   0 dc 0 ac 1
Vq4   q4   0 dc 0 ac 1
Vq5   q5   0 dc 0 ac 1
Vq6   q6   0 dc 0 ac 1
Vq7   q7   0 dc 0 ac 1
Vq8   q8   0 dc 0 ac 1
Vq9   q9   0 dc 0 ac 1
Vq10  q10  0 dc 0 ac 1
Vq11  q11  0 dc 0 ac 1
Vq12  q12  0 dc 0 ac 1
Vq13  q13  0 dc 0 ac 1
Vq14  q14  0 dc 0 ac 1
Vq15  q15  0 dc 0 ac 1

* P side codes 0 to 15, ports P Q PS0 PS1 PS2 PS3 QS0 QS1 QS2 QS3 VSS
Xp0   p0  0   p0  p0  p0  p0  0   0   0   0   0   mim_trim
Xp1   p1  0   0   p1  p1  p1  0   0   0   0   0   mim_trim
Xp2   p2  0   p2  0   p2  p2  0   0   0   0   0   mim_trim
Xp3   p3  0   0   0   p3  p3  0   0   0   0   0   mim_trim
Xp4   p4  0   p4  p4  0   p4  0   0   0   0   0   mim_trim
Xp5   p5  0   0   p5  0   p5  0   0   0   0   0   mim_trim
Xp6   p6  0   p6  0   0   p6  0   0   0   0   0   mim_trim
Xp7   p7  0   0   0   0   p7  0   0   0   0   0   mim_trim
Xp8   p8  0   p8  p8  p8  0   0   0   0   0   0   mim_trim
Xp9   p9  0   0   p9  p9  0   0   0   0   0   0   mim_trim
Xp10  p10 0   p10 0   p10 0   0   0   0   0   0   mim_trim
Xp11  p11 0   0   0   p11 0   0   0   0   0   0   mim_trim
Xp12  p12 0   p12 p12 0   0   0   0   0   0   0   mim_trim
Xp13  p13 0   0   p13 0   0   0   0   0   0   0   mim_trim
Xp14  p14 0   p14 0   0   0   0   0   0   0   0   mim_trim
Xp15  p15 0   0   0   0   0   0   0   0   0   0   mim_trim

* Q side codes 0 to 15
Xq0   0   q0  0   0   0   0   q0  q0  q0  q0  0   mim_trim
Xq1   0   q1  0   0   0   0   0   q1  q1  q1  0   mim_trim
Xq2   0   q2  0   0   0   0   q2  0   q2  q2  0   mim_trim
Xq3   0   q3  0   0   0   0   0   0   q3  q3  0   mim_trim
Xq4   0   q4  0   0   0   0   q4  q4  0   q4  0   mim_trim
Xq5   0   q5  0   0   0   0   0   q5  0   q5  0   mim_trim
Xq6   0   q6  0   0   0   0   q6  0   0   q6  0   mim_trim
Xq7   0   q7  0   0   0   0   0   0   0   q7  0   mim_trim
Xq8   0   q8  0   0   0   0   q8  q8  q8  0   0   mim_trim
Xq9   0   q9  0   0   0   0   0   q9  q9  0   0   mim_trim
Xq10  0   q10 0   0   0   0   q10 0   q10 0   0   mim_trim
Xq11  0   q11 0   0   0   0   0   0   q11 0   0   mim_trim
Xq12  0   q12 0   0   0   0   q12 q12 0   0   0   mim_trim
Xq13  0   q13 0   0   0   0   0   q13 0   0   0   mim_trim
Xq14  0   q14 0   0   0   0   q14 0   0   0   0   mim_trim
Xq15  0   q15 0   0   0   0   0   0   0   0   0   mim_trim

* The middle node of each series LSB sees only capacitors, so a large
* shunt to ground gives the operating point.
.option rshunt=1e13

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* transfer of each side, its steps against the mean step
let worst = 0
let step_max = -1
let step_min = 1
foreach side p q
  let first = abs(i(v{$side}0))/omega
  let lsb = (abs(i(v{$side}15))/omega - first)/15
  let lsb_ff = 1e15*lsb
  echo "lsb_{$side}_ff = $&lsb_ff"
  let last = first
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cap = abs(i(v{$side}{$code}))/omega
    let cap_ff = 1e15*cap
    echo "{$side}{$code}_ff = $&cap_ff"
    if $code > 0
      let step = cap - last
      let dnl = step/lsb - 1
      if abs(dnl) > abs(worst)
        let worst = dnl
      end
      if step > step_max
        let step_max = step
      end
      if step/lsb < step_min
        let step_min = step/lsb
      end
    end
    let last = cap
  end
end
let step_max_ff = 1e15*step_max
echo "step_max_ff = $&step_max_ff"
echo "step_min_lsb = $&step_min"
echo "dnl_lsb = $&worst"
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
echo "monotonic = $&monotonic"

* worst difference between the two sides at one code
let difference = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gap = abs(abs(i(vp{$code})) - abs(i(vq{$code})))/omega
  if gap > difference
    let difference = gap
  end
end
let difference_ff = 1e15*difference
echo "pq_difference_ff = $&difference_ff"
.endc

.end
