* mirror_ratio.sp: output current ratio error of the mirror cells
*------------------------------------------------------------------------------

* Each mirror takes an ideal reference current of 2 uA for each of its
* reference units into IN, and its OUT is held by an ideal source at an
* output |Vds| swept from 0.3 V to 0.9 V.  The low end is a limiter tail
* under its input pair, the high end a bias leg beside a diode-connected
* load at 1.2 V.  The error of a cell is the largest |Iout/(N*Iref) - 1|
* over the sweep, with N its ratio.  Zero-volt sources read the currents
* in IN and OUT.

.param unit = 2u

Vsupply  supply  0 {vdd}
Vsweep   sweep   0 0.6
Edrive   drive   0 supply sweep 1

* NMOS mirrors: IN OUT VSS
Iref_nmos_1x1  supply feed_nmos_1x1 {2*unit}
Vin_nmos_1x1   feed_nmos_1x1 in_nmos_1x1 0
Vout_nmos_1x1  sweep out_nmos_1x1 0
Xnmos_1x1      in_nmos_1x1 out_nmos_1x1 0 mirror_nmos_1x1

Iref_nmos_1x4  supply feed_nmos_1x4 {unit}
Vin_nmos_1x4   feed_nmos_1x4 in_nmos_1x4 0
Vout_nmos_1x4  sweep out_nmos_1x4 0
Xnmos_1x4      in_nmos_1x4 out_nmos_1x4 0 mirror_nmos_1x4

* PMOS mirrors: IN OUT VDD VSS, with OUT at supply minus the sweep
Iref_pmos_1x1  feed_pmos_1x1 0 {2*unit}
Vin_pmos_1x1   in_pmos_1x1 feed_pmos_1x1 0
Vout_pmos_1x1  out_pmos_1x1 drive 0
Xpmos_1x1      in_pmos_1x1 out_pmos_1x1 supply 0 mirror_pmos_1x1

Iref_pmos_1x4  feed_pmos_1x4 0 {unit}
Vin_pmos_1x4   in_pmos_1x4 feed_pmos_1x4 0
Vout_pmos_1x4  out_pmos_1x4 drive 0
Xpmos_1x4      in_pmos_1x4 out_pmos_1x4 supply 0 mirror_pmos_1x4

.control
set num_threads=1
dc vsweep 0.3 0.9 0.01
let ratio_nmos_1x1 = 1
let ratio_nmos_1x4 = 4
let ratio_pmos_1x1 = 1
let ratio_pmos_1x4 = 4
let worst = -1

foreach cell nmos_1x1 nmos_1x4 pmos_1x1 pmos_1x4
  let error = 100*vecmax(abs(i(vout_$cell)/(ratio_$cell*i(vin_$cell)) - 1))
  echo "error_{$cell}_pct = $&error"
  if error > worst
    let worst = error
  end
end

echo "ratio_error_pct = $&worst"
.endc

.end
