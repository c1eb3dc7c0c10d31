* offset.sp: untrimmed input offset of the comparator
*------------------------------------------------------------------------------

* The trip point at trim code zero is found by bisection over +-32 mV in 9
* decisions, to 0.125 mV.  Each decision is one transient from the
* reset state, read on OUT at the end of the evaluation phase, so no
* decision sees the one before.  vos_mv is the differential input at which
* OUT turns high.

Vsupply  supply 0 {vdd}
Vcommon  common 0 {vcm}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 40n)
Vplus    inp    0 {vcm}
Vminus   inn    0 {vcm}
Xdut     supply 0 clock inp inn 0 0 0 0 0 out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
let low = -0.032
let high = 0.032
let step = 0
op
let level = v(common)
set common = "$&level"
let level = v(supply) / 2
set half = "$&level"
destroy all
dowhile step < 9
  let middle = (low + high) / 2
  let plus = $common + middle / 2
  let minus = $common - middle / 2
  alter vplus dc = $&plus
  alter vminus dc = $&minus
  tran 50p 10n
  let decided = v(out)[length(v(out)) - 1]
  set decision = "$&decided"
  destroy all
  if $decision > $half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vos_mv = 1000 * (low + high) / 2
if (low > -0.032) & (high < 0.032)
  echo "vos_mv = $&vos_mv"
else
  echo "error: trip point at or beyond the +-32 mV search"
end
.endc

.end
