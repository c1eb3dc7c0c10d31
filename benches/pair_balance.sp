* pair_balance.sp: capacitance balance and gate-drain coupling of the pairs
*------------------------------------------------------------------------------

* Each copy of a cell has one terminal driven with 1 V of AC and every other
* terminal held at its DC bias, so the AC current gives the total
* capacitance of that terminal.  PMOS pairs conduct with the source at VDD
* and the drains at VDD/4, NMOS pairs with the source at VSS and the drains
* at VDD/2.  Gates sit at VDD/2.  Split sources are driven in turn like the
* gates and drains, and their imbalance counts towards the worst.

Vsupply  supply  0 {vdd}
Vmiddle  middle  0 {vdd/2}
Vlow     low     0 {vdd/4}

* PMOS pairs: GA GB DA DB S VDD VSS
Vga_pmos_input  ga_pmos_input 0 dc {vdd/2} ac 1
Vgb_pmos_input  gb_pmos_input 0 dc {vdd/2} ac 1
Vda_pmos_input  da_pmos_input 0 dc {vdd/4} ac 1
Vdb_pmos_input  db_pmos_input 0 dc {vdd/4} ac 1
Xga_pmos_input  ga_pmos_input middle low low supply supply 0 pair_pmos_input
Xgb_pmos_input  middle gb_pmos_input low low supply supply 0 pair_pmos_input
Xda_pmos_input  middle middle da_pmos_input low supply supply 0 pair_pmos_input
Xdb_pmos_input  middle middle low db_pmos_input supply supply 0 pair_pmos_input

Vga_pmos_odd    ga_pmos_odd 0 dc {vdd/2} ac 1
Vgb_pmos_odd    gb_pmos_odd 0 dc {vdd/2} ac 1
Vda_pmos_odd    da_pmos_odd 0 dc {vdd/4} ac 1
Vdb_pmos_odd    db_pmos_odd 0 dc {vdd/4} ac 1
Xga_pmos_odd    ga_pmos_odd middle low low supply supply 0 pair_pmos_odd
Xgb_pmos_odd    middle gb_pmos_odd low low supply supply 0 pair_pmos_odd
Xda_pmos_odd    middle middle da_pmos_odd low supply supply 0 pair_pmos_odd
Xdb_pmos_odd    middle middle low db_pmos_odd supply supply 0 pair_pmos_odd

Vga_pmos_long   ga_pmos_long 0 dc {vdd/2} ac 1
Vgb_pmos_long   gb_pmos_long 0 dc {vdd/2} ac 1
Vda_pmos_long   da_pmos_long 0 dc {vdd/4} ac 1
Vdb_pmos_long   db_pmos_long 0 dc {vdd/4} ac 1
Xga_pmos_long   ga_pmos_long middle low low supply supply 0 pair_pmos_long
Xgb_pmos_long   middle gb_pmos_long low low supply supply 0 pair_pmos_long
Xda_pmos_long   middle middle da_pmos_long low supply supply 0 pair_pmos_long
Xdb_pmos_long   middle middle low db_pmos_long supply supply 0 pair_pmos_long

* PMOS pair with split sources: GA GB DA DB SA SB VDD VSS, biased as the
* PMOS pairs with both sources at VDD
Vga_pmos_latch  ga_pmos_latch 0 dc {vdd/2} ac 1
Vgb_pmos_latch  gb_pmos_latch 0 dc {vdd/2} ac 1
Vda_pmos_latch  da_pmos_latch 0 dc {vdd/4} ac 1
Vdb_pmos_latch  db_pmos_latch 0 dc {vdd/4} ac 1
Vsa_pmos_latch  sa_pmos_latch 0 dc {vdd} ac 1
Vsb_pmos_latch  sb_pmos_latch 0 dc {vdd} ac 1
Xga_pmos_latch  ga_pmos_latch middle low low supply supply supply 0 pair_pmos_latch
Xgb_pmos_latch  middle gb_pmos_latch low low supply supply supply 0 pair_pmos_latch
Xda_pmos_latch  middle middle da_pmos_latch low supply supply supply 0 pair_pmos_latch
Xdb_pmos_latch  middle middle low db_pmos_latch supply supply supply 0 pair_pmos_latch
Xsa_pmos_latch  middle middle low low sa_pmos_latch supply supply 0 pair_pmos_latch
Xsb_pmos_latch  middle middle low low supply sb_pmos_latch supply 0 pair_pmos_latch

* NMOS pairs: GA GB DA DB S VSS
Vga_nmos_latch    ga_nmos_latch 0 dc {vdd/2} ac 1
Vgb_nmos_latch    gb_nmos_latch 0 dc {vdd/2} ac 1
Vda_nmos_latch    da_nmos_latch 0 dc {vdd/2} ac 1
Vdb_nmos_latch    db_nmos_latch 0 dc {vdd/2} ac 1
Xga_nmos_latch    ga_nmos_latch middle middle middle 0 0 pair_nmos_latch
Xgb_nmos_latch    middle gb_nmos_latch middle middle 0 0 pair_nmos_latch
Xda_nmos_latch    middle middle da_nmos_latch middle 0 0 pair_nmos_latch
Xdb_nmos_latch    middle middle middle db_nmos_latch 0 0 pair_nmos_latch

Vga_nmos_min      ga_nmos_min 0 dc {vdd/2} ac 1
Vgb_nmos_min      gb_nmos_min 0 dc {vdd/2} ac 1
Vda_nmos_min      da_nmos_min 0 dc {vdd/2} ac 1
Vdb_nmos_min      db_nmos_min 0 dc {vdd/2} ac 1
Xga_nmos_min      ga_nmos_min middle middle middle 0 0 pair_nmos_min
Xgb_nmos_min      middle gb_nmos_min middle middle 0 0 pair_nmos_min
Xda_nmos_min      middle middle da_nmos_min middle 0 0 pair_nmos_min
Xdb_nmos_min      middle middle middle db_nmos_min 0 0 pair_nmos_min

Vga_nmos_centroid ga_nmos_centroid 0 dc {vdd/2} ac 1
Vgb_nmos_centroid gb_nmos_centroid 0 dc {vdd/2} ac 1
Vda_nmos_centroid da_nmos_centroid 0 dc {vdd/2} ac 1
Vdb_nmos_centroid db_nmos_centroid 0 dc {vdd/2} ac 1
Xga_nmos_centroid ga_nmos_centroid middle middle middle 0 0 pair_nmos_centroid
Xgb_nmos_centroid middle gb_nmos_centroid middle middle 0 0 pair_nmos_centroid
Xda_nmos_centroid middle middle da_nmos_centroid middle 0 0 pair_nmos_centroid
Xdb_nmos_centroid middle middle middle db_nmos_centroid 0 0 pair_nmos_centroid
* Gate-drain coupling: 1 V of AC on one drain, the other drain at its DC
* bias, and each gate held by a source of its own, whose AC current gives
* the capacitance from that drain to that gate.  The same fingers alone,
* from the kit's models with pre_layout=0 as in the extracted netlists,
* give the device part, and the rest is wiring.  pre_layout=1, the models'
* default, adds an estimate of the layout's own overlap to a schematic.

Vgate_a_da_pmos_input        gate_a_da_pmos_input 0 dc {vdd/2}
Vgate_b_da_pmos_input        gate_b_da_pmos_input 0 dc {vdd/2}
Vdrain_da_pmos_input         drain_da_pmos_input 0 dc {vdd/4} ac 1
Xdrain_da_pmos_input         gate_a_da_pmos_input gate_b_da_pmos_input drain_da_pmos_input low supply supply 0 pair_pmos_input
Vgate_a_db_pmos_input        gate_a_db_pmos_input 0 dc {vdd/2}
Vgate_b_db_pmos_input        gate_b_db_pmos_input 0 dc {vdd/2}
Vdrain_db_pmos_input         drain_db_pmos_input 0 dc {vdd/4} ac 1
Xdrain_db_pmos_input         gate_a_db_pmos_input gate_b_db_pmos_input low drain_db_pmos_input supply supply 0 pair_pmos_input
Vgate_device_pmos_input      gate_device_pmos_input 0 dc {vdd/2}
Vdrain_device_pmos_input     drain_device_pmos_input 0 dc {vdd/4} ac 1
Xdevice_pmos_input           drain_device_pmos_input gate_device_pmos_input supply supply sg13_lv_pmos w=0.5u l=0.15u ng=1 m=8 pre_layout=0

Vgate_a_da_pmos_odd          gate_a_da_pmos_odd 0 dc {vdd/2}
Vgate_b_da_pmos_odd          gate_b_da_pmos_odd 0 dc {vdd/2}
Vdrain_da_pmos_odd           drain_da_pmos_odd 0 dc {vdd/4} ac 1
Xdrain_da_pmos_odd           gate_a_da_pmos_odd gate_b_da_pmos_odd drain_da_pmos_odd low supply supply 0 pair_pmos_odd
Vgate_a_db_pmos_odd          gate_a_db_pmos_odd 0 dc {vdd/2}
Vgate_b_db_pmos_odd          gate_b_db_pmos_odd 0 dc {vdd/2}
Vdrain_db_pmos_odd           drain_db_pmos_odd 0 dc {vdd/4} ac 1
Xdrain_db_pmos_odd           gate_a_db_pmos_odd gate_b_db_pmos_odd low drain_db_pmos_odd supply supply 0 pair_pmos_odd
Vgate_device_pmos_odd        gate_device_pmos_odd 0 dc {vdd/2}
Vdrain_device_pmos_odd       drain_device_pmos_odd 0 dc {vdd/4} ac 1
Xdevice_pmos_odd             drain_device_pmos_odd gate_device_pmos_odd supply supply sg13_lv_pmos w=0.5u l=0.13u ng=1 m=6 pre_layout=0

Vgate_a_da_pmos_long         gate_a_da_pmos_long 0 dc {vdd/2}
Vgate_b_da_pmos_long         gate_b_da_pmos_long 0 dc {vdd/2}
Vdrain_da_pmos_long          drain_da_pmos_long 0 dc {vdd/4} ac 1
Xdrain_da_pmos_long          gate_a_da_pmos_long gate_b_da_pmos_long drain_da_pmos_long low supply supply 0 pair_pmos_long
Vgate_a_db_pmos_long         gate_a_db_pmos_long 0 dc {vdd/2}
Vgate_b_db_pmos_long         gate_b_db_pmos_long 0 dc {vdd/2}
Vdrain_db_pmos_long          drain_db_pmos_long 0 dc {vdd/4} ac 1
Xdrain_db_pmos_long          gate_a_db_pmos_long gate_b_db_pmos_long low drain_db_pmos_long supply supply 0 pair_pmos_long
Vgate_device_pmos_long       gate_device_pmos_long 0 dc {vdd/2}
Vdrain_device_pmos_long      drain_device_pmos_long 0 dc {vdd/4} ac 1
Xdevice_pmos_long            drain_device_pmos_long gate_device_pmos_long supply supply sg13_lv_pmos w=0.5u l=1u ng=1 m=4 pre_layout=0

Vgate_a_da_pmos_latch        gate_a_da_pmos_latch 0 dc {vdd/2}
Vgate_b_da_pmos_latch        gate_b_da_pmos_latch 0 dc {vdd/2}
Vdrain_da_pmos_latch         drain_da_pmos_latch 0 dc {vdd/4} ac 1
Xdrain_da_pmos_latch         gate_a_da_pmos_latch gate_b_da_pmos_latch drain_da_pmos_latch low supply supply supply 0 pair_pmos_latch
Vgate_a_db_pmos_latch        gate_a_db_pmos_latch 0 dc {vdd/2}
Vgate_b_db_pmos_latch        gate_b_db_pmos_latch 0 dc {vdd/2}
Vdrain_db_pmos_latch         drain_db_pmos_latch 0 dc {vdd/4} ac 1
Xdrain_db_pmos_latch         gate_a_db_pmos_latch gate_b_db_pmos_latch low drain_db_pmos_latch supply supply supply 0 pair_pmos_latch
Vgate_device_pmos_latch      gate_device_pmos_latch 0 dc {vdd/2}
Vdrain_device_pmos_latch     drain_device_pmos_latch 0 dc {vdd/4} ac 1
Xdevice_pmos_latch           drain_device_pmos_latch gate_device_pmos_latch supply supply sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 pre_layout=0

Vgate_a_da_nmos_latch        gate_a_da_nmos_latch 0 dc {vdd/2}
Vgate_b_da_nmos_latch        gate_b_da_nmos_latch 0 dc {vdd/2}
Vdrain_da_nmos_latch         drain_da_nmos_latch 0 dc {vdd/2} ac 1
Xdrain_da_nmos_latch         gate_a_da_nmos_latch gate_b_da_nmos_latch drain_da_nmos_latch middle 0 0 pair_nmos_latch
Vgate_a_db_nmos_latch        gate_a_db_nmos_latch 0 dc {vdd/2}
Vgate_b_db_nmos_latch        gate_b_db_nmos_latch 0 dc {vdd/2}
Vdrain_db_nmos_latch         drain_db_nmos_latch 0 dc {vdd/2} ac 1
Xdrain_db_nmos_latch         gate_a_db_nmos_latch gate_b_db_nmos_latch middle drain_db_nmos_latch 0 0 pair_nmos_latch
Vgate_device_nmos_latch      gate_device_nmos_latch 0 dc {vdd/2}
Vdrain_device_nmos_latch     drain_device_nmos_latch 0 dc {vdd/2} ac 1
Xdevice_nmos_latch           drain_device_nmos_latch gate_device_nmos_latch 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 pre_layout=0

Vgate_a_da_nmos_min          gate_a_da_nmos_min 0 dc {vdd/2}
Vgate_b_da_nmos_min          gate_b_da_nmos_min 0 dc {vdd/2}
Vdrain_da_nmos_min           drain_da_nmos_min 0 dc {vdd/2} ac 1
Xdrain_da_nmos_min           gate_a_da_nmos_min gate_b_da_nmos_min drain_da_nmos_min middle 0 0 pair_nmos_min
Vgate_a_db_nmos_min          gate_a_db_nmos_min 0 dc {vdd/2}
Vgate_b_db_nmos_min          gate_b_db_nmos_min 0 dc {vdd/2}
Vdrain_db_nmos_min           drain_db_nmos_min 0 dc {vdd/2} ac 1
Xdrain_db_nmos_min           gate_a_db_nmos_min gate_b_db_nmos_min middle drain_db_nmos_min 0 0 pair_nmos_min
Vgate_device_nmos_min        gate_device_nmos_min 0 dc {vdd/2}
Vdrain_device_nmos_min       drain_device_nmos_min 0 dc {vdd/2} ac 1
Xdevice_nmos_min             drain_device_nmos_min gate_device_nmos_min 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 pre_layout=0

Vgate_a_da_nmos_centroid     gate_a_da_nmos_centroid 0 dc {vdd/2}
Vgate_b_da_nmos_centroid     gate_b_da_nmos_centroid 0 dc {vdd/2}
Vdrain_da_nmos_centroid      drain_da_nmos_centroid 0 dc {vdd/2} ac 1
Xdrain_da_nmos_centroid      gate_a_da_nmos_centroid gate_b_da_nmos_centroid drain_da_nmos_centroid middle 0 0 pair_nmos_centroid
Vgate_a_db_nmos_centroid     gate_a_db_nmos_centroid 0 dc {vdd/2}
Vgate_b_db_nmos_centroid     gate_b_db_nmos_centroid 0 dc {vdd/2}
Vdrain_db_nmos_centroid      drain_db_nmos_centroid 0 dc {vdd/2} ac 1
Xdrain_db_nmos_centroid      gate_a_db_nmos_centroid gate_b_db_nmos_centroid middle drain_db_nmos_centroid 0 0 pair_nmos_centroid
Vgate_device_nmos_centroid   gate_device_nmos_centroid 0 dc {vdd/2}
Vdrain_device_nmos_centroid  drain_device_nmos_centroid 0 dc {vdd/2} ac 1
Xdevice_nmos_centroid        drain_device_nmos_centroid gate_device_nmos_centroid 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4 pre_layout=0

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let worst = -1

foreach cell pmos_input pmos_odd pmos_long pmos_latch nmos_latch nmos_min nmos_centroid
  let c_ga = abs(imag(i(vga_$cell)))/omega
  let c_gb = abs(imag(i(vgb_$cell)))/omega
  let c_da = abs(imag(i(vda_$cell)))/omega
  let c_db = abs(imag(i(vdb_$cell)))/omega
  let gate_pct = 100*abs(c_ga - c_gb)/(0.5*(c_ga + c_gb))
  let drain_pct = 100*abs(c_da - c_db)/(0.5*(c_da + c_db))
  let gate_ff = 0.5e15*(c_ga + c_gb)
  let drain_ff = 0.5e15*(c_da + c_db)
  echo "gate_{$cell}_ff = $&gate_ff"
  echo "drain_{$cell}_ff = $&drain_ff"
  echo "gate_{$cell}_pct = $&gate_pct"
  echo "drain_{$cell}_pct = $&drain_pct"
  if gate_pct > worst
    let worst = gate_pct
  end
  if drain_pct > worst
    let worst = drain_pct
  end
end

* split sources of the latch pair, which load P and Q
let c_sa = abs(imag(i(vsa_pmos_latch)))/omega
let c_sb = abs(imag(i(vsb_pmos_latch)))/omega
let source_pct = 100*abs(c_sa - c_sb)/(0.5*(c_sa + c_sb))
let source_ff = 0.5e15*(c_sa + c_sb)
echo "source_pmos_latch_ff = $&source_ff"
echo "source_pmos_latch_pct = $&source_pct"
if source_pct > worst
  let worst = source_pct
end

echo "imbalance_pct = $&worst"

let widest = -1
foreach cell pmos_input pmos_odd pmos_long pmos_latch nmos_latch nmos_min nmos_centroid
  let gd_a = 1e15*abs(imag(i(vgate_a_da_$cell)))/omega
  let gd_b = 1e15*abs(imag(i(vgate_b_db_$cell)))/omega
  let gd_ab = 1e15*abs(imag(i(vgate_a_db_$cell)))/omega
  let gd_ba = 1e15*abs(imag(i(vgate_b_da_$cell)))/omega
  let device = 1e15*abs(imag(i(vgate_device_$cell)))/omega
  let wiring = (gd_a gt gd_b ? gd_a : gd_b) - device
  echo "gd_a_{$cell}_ff = $&gd_a"
  echo "gd_b_{$cell}_ff = $&gd_b"
  echo "gd_ab_{$cell}_ff = $&gd_ab"
  echo "gd_ba_{$cell}_ff = $&gd_ba"
  echo "gd_device_{$cell}_ff = $&device"
  echo "wiring_{$cell}_ff = $&wiring"
  if wiring > widest
    let widest = wiring
  end
end

echo "wiring_worst_ff = $&widest"
.endc

.end
