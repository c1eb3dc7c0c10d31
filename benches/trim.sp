* trim.sp: trip points of the comparator over the trim codes
*------------------------------------------------------------------------------

* The trip point is found by bisection over +-64 mV in 11 decisions at code
* zero, at each single-bit code, at codes 3, 7 and 15, all of both signs.
* Each decision is the second of its transient, so it follows a whole hold
* and reset phase in which the switches leak.  The clock period is 12 ns
* here; a run with clock_period set to that of 3.84 MHz shows the leakage
* of the full phases.  Codes
* are printed signed: +c sets TRIM[4] and puts magnitude c on P.  The post
* script turns the trip points into steps.

.param clock_period = 12n
Vsupply  supply 0 {vdd}
Vcommon  common 0 {vcm}
Vperiod  period 0 {clock_period}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n {clock_period/2 - 0.1n} {clock_period})
Vplus    inp    0 {vcm}
Vminus   inn    0 {vcm}
Vtrim4   trim4  0 0
Vtrim3   trim3  0 0
Vtrim2   trim2  0 0
Vtrim1   trim1  0 0
Vtrim0   trim0  0 0
Xdut     supply 0 clock inp inn trim4 trim3 trim2 trim1 trim0 out outb comparator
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
let level = 2n + v(period) + 10n
set stop = "$&level"
destroy all

foreach code 0 1 2 3 4 7 8 15 -1 -2 -3 -4 -7 -8 -15
  let magnitude = abs($code)
  let sign = $code gt 0 ? $high_level : 0
  let bit3 = floor(magnitude / 8) * $high_level
  let bit2 = floor(magnitude / 4 - 2 * floor(magnitude / 8)) * $high_level
  let bit1 = floor(magnitude / 2 - 2 * floor(magnitude / 4)) * $high_level
  let bit0 = (magnitude - 2 * floor(magnitude / 2)) * $high_level
  alter vtrim4 dc = $&sign
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0

  let low = -0.064
  let high = 0.064
  let count = 0
  dowhile count < 11
    let middle = (low + high) / 2
    let plus = $common + middle / 2
    let minus = $common - middle / 2
    alter vplus dc = $&plus
    alter vminus dc = $&minus
    tran 50p $stop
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
  let trip_mv = 1000 * (low + high) / 2
  echo "trip at code $code: $&trip_mv mV"
end
.endc

.end
