* current.sp: average supply current of the comparator
*------------------------------------------------------------------------------

* CLK at 3.84 MHz, a 20 mV peak differential sine at 10.7 MHz on the
* inputs, and the trim code with the most capacitance switched in (TRIM[4]
* high, magnitude 15).  The average VDD current is taken over four whole
* clock periods after the first.

.param period = {1 / 3.84meg}
Vsupply  supply 0 {vdd}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n {period/2 - 0.1n} {period})
Vplus    inp    0 sin({vcm} 10m 10.7meg)
Vminus   inn    0 sin({vcm} -10m 10.7meg)
Xdut     supply 0 clock inp inn supply supply supply supply supply out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
tran 50p 1.31u
let period = 1 / 3.84meg
let start = 2n + period - 1n
let stop = start + 4 * period
meas tran supply_avg avg i(vsupply) from=$&start to=$&stop
let idd_avg_ua = -1e6 * supply_avg
echo "idd_avg_ua = $&idd_avg_ua"
.endc

.end
