* kickback.sp: input kickback of the comparator through 330 Ohm sources
*------------------------------------------------------------------------------

* Each input is fed through 330 Ohm from a source at the common mode with
* half of a 20 mV peak differential sine at 10.7 MHz.  The clock runs at
* 3.84 MHz, and the second period is measured.  The excursion of an input
* is its distance from its own source voltage.  The bench prints the peak
* of either input after the rising and after the falling clock edge (each
* window 30 ns), and over the whole period.

.param period = {1 / 3.84meg}
Vsupply  supply 0 {vdd}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n {period/2 - 0.1n} {period})
Vplus    source_p 0 sin({vcm} 10m 10.7meg)
Vminus   source_n 0 sin({vcm} -10m 10.7meg)
Rplus    source_p inp 330
Rminus   source_n inn 330
Xdut     supply 0 clock inp inn 0 0 0 0 0 0 0 0 out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
op
let level = v(supply) / 2
set half = "$&level"
destroy all
* The peak of a kick is only found with a tight relative tolerance, and
* the timepoints are then left to the truncation error, at most 1 ns apart.
option trtol=1 reltol=1e-5
tran 50p 530n 0 1n
let excursion_p = 1000 * abs(v(inp) - v(source_p))
let excursion_n = 1000 * abs(v(inn) - v(source_n))
meas tran rising when v(clock)=$half rise=2
meas tran falling when v(clock)=$half fall=2
meas tran ending when v(clock)=$half rise=3
let rise_end = rising + 30n
let fall_end = falling + 30n
meas tran rise_p max excursion_p from=$&rising to=$&rise_end
meas tran rise_n max excursion_n from=$&rising to=$&rise_end
meas tran fall_p max excursion_p from=$&falling to=$&fall_end
meas tran fall_n max excursion_n from=$&falling to=$&fall_end
meas tran peak_p max excursion_p from=$&rising to=$&ending
meas tran peak_n max excursion_n from=$&rising to=$&ending
let kick_rise = rise_p gt rise_n ? rise_p : rise_n
let kick_fall = fall_p gt fall_n ? fall_p : fall_n
let kick_peak = peak_p gt peak_n ? peak_p : peak_n
echo "kick_rise_mv = $&kick_rise"
echo "kick_fall_mv = $&kick_fall"
echo "kick_peak_mv = $&kick_peak"
.endc

.end
