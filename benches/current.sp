* current.sp: average supply current of the comparator
*------------------------------------------------------------------------------

* CLK at 3.84 MHz, a 20 mV peak differential sine at 10.7 MHz on the
* inputs, and the trim code with the most capacitance switched in (every
* group of P enabled, code +15).  The average VDD current is taken over four whole
* clock periods after the first.

.param period = {1 / 3.84meg}
Vsupply  supply 0 {vdd}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n {period/2 - 0.1n} {period})
Vplus    inp    0 sin({vcm} 10m 10.7meg)
Vminus   inn    0 sin({vcm} -10m 10.7meg)
Xdut     supply 0 clock inp inn supply supply supply supply 0 0 0 0 out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
* Timepoints are left to the truncation error, at most 0.5 ns apart.  The
* tight tolerances hold the supply charge of every clock edge to within
* 0.1 % of a run at a fixed 50 ps step.
option trtol=1 reltol=1e-5
tran 50p 1.31u 0 0.5n
let period = 1 / 3.84meg
let start = 2n + period - 1n
let stop = start + 4 * period
meas tran supply_avg avg i(vsupply) from=$&start to=$&stop
let idd_avg_ua = -1e6 * supply_avg
echo "idd_avg_ua = $&idd_avg_ua"
.endc

.end
