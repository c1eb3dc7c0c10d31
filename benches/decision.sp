* decision.sp: decision time of the comparator at trim codes 0 and +-15
*------------------------------------------------------------------------------

* At each code the trip point is found first, by bisection over +-64 mV in
* 10 decisions of one transient each.  Each of these ends 7 ns after CLK
* rises, well after the slowest decision.  A transient of three clock
* periods then decides at 1 mV below, 1 mV above and 1 mV below the trip
* point, so that OUT must rise in the second period and fall in the third.
* CLK is high for 10 ns and low for 20 ns, because the decision time
* depends on the length of the reset phase but not on that of the
* evaluation phase.  The input steps in the middle of each reset phase.
* OUT must still hold each decision at the end of the reset phase that
* follows it.  t_decision_ns is the slowest of the six timed decisions, CLK
* at 50 % to OUT at 50 %.  A failed hold, or a trip point outside the
* search, prints no t_decision_ns.  Figure names carry the code as 0, p15
* or n15.

.param step = 1m
Vsupply  supply 0 {vdd}
Vcommon  common 0 {vcm}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 30n)
Vplus    centre_p 0 {vcm}
Vminus   centre_n 0 {vcm}
Vstep_p  inp centre_p pwl(0 {-step/2} 22n {-step/2} 22.1n {step/2} 52n {step/2} 52.1n {-step/2})
Vstep_n  inn centre_n pwl(0 {step/2} 22n {step/2} 22.1n {-step/2} 52n {-step/2} 52.1n {step/2})
Vtrimp   trimp  0 0
Vtrimq   trimq  0 0
Xdut     supply 0 clock inp inn trimp trimp trimp trimp trimq trimq trimq trimq out outb
+        comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
op
let level = v(common)
set common = "$&level"
let level = v(supply)
set high_level = "$&level"
let level = v(supply) / 2
set half = "$&level"
destroy all

let slowest = 0
let hold_errors = 0
let range_errors = 0
foreach code 0 15 -15
  set name = 0
  if $code > 0
    set name = p15
  end
  if $code < 0
    set name = n15
  end
  * every group of one side: +15 on P, -15 on Q
  let on_p = $code gt 0 ? $high_level : 0
  let on_q = $code lt 0 ? $high_level : 0
  alter vtrimp dc = $&on_p
  alter vtrimq dc = $&on_q

  * trip point, with the first value of the step sources taken out
  let low = -0.064
  let high = 0.064
  let count = 0
  dowhile count < 10
    let middle = (low + high) / 2
    let plus = $common + middle / 2 + 0.5m
    let minus = $common - middle / 2 - 0.5m
    alter vplus dc = $&plus
    alter vminus dc = $&minus
    tran 50p 9n
    let decided = v(out)[length(v(out)) - 1]
    set decision = "$&decided"
    destroy all
    if $decision > $half
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let trip = (low + high) / 2
  let trip_mv = 1000 * trip
  let outside = (low lt -0.0639) | (high gt 0.0639)
  let range_errors = range_errors + outside
  echo "trip_code{$name}_mv = $&trip_mv"

  * three decisions around the trip point
  let plus = $common + trip / 2
  let minus = $common - trip / 2
  alter vplus dc = $&plus
  alter vminus dc = $&minus
  tran 50p 91.9n
  meas tran clock_up when v(clock)=$half rise=2
  meas tran clock_down when v(clock)=$half rise=3
  meas tran out_up when v(out)=$half rise=1 from=32n
  meas tran out_down when v(out)=$half fall=1 from=62n
  let rise_ns = 1e9 * (out_up - clock_up)
  let fall_ns = 1e9 * (out_down - clock_down)
  echo "t_rise_code{$name}_ns = $&rise_ns"
  echo "t_fall_code{$name}_ns = $&fall_ns"
  let held_low = v(out)[length(v(out)) - 1] lt $half
  meas tran before_up find v(out) at=31.9n
  meas tran before_down find v(out) at=61.9n
  let errors = (before_up gt $half) + (before_down lt $half) + (held_low eq 0)
  set found_rise = "$&rise_ns"
  set found_fall = "$&fall_ns"
  set found_errors = "$&errors"
  destroy all
  let hold_errors = hold_errors + $found_errors
  let slowest = slowest gt $found_rise ? slowest : $found_rise
  let slowest = slowest gt $found_fall ? slowest : $found_fall
end

echo "hold_errors = $&hold_errors"
if range_errors > 0
  echo "error: a trip point lies at or beyond the +-64 mV search"
else
  if hold_errors = 0
    echo "t_decision_ns = $&slowest"
  else
    echo "error: OUT did not hold a decision through reset"
  end
end
.endc

.end
