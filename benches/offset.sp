* offset.sp: input offset of the comparator before and after the trim search
*------------------------------------------------------------------------------

.param lsb = 0.125m
Vsupply  supply 0 {vdd}

* The bench clock ends each evaluation phase once the NAND latch holds the
* decision that XA and XB have made.
Bsettled settled 0 v = vdd * ((v(xdut.xan) < vdd/2) * (v(out) < vdd/2) * (v(outb) > vdd/2)
+                             + (v(xdut.xbn) < vdd/2) * (v(out) > vdd/2) * (v(outb) < vdd/2))

* digital side
.include $ROOT/benches/bench_clock.spice
Xtiming  settled c s bench_clock vdd={vdd}
Aconvert [out] [out_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Asearch  [c out_d]
+        [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+         p3 p2 p1 p0 q3 q2 q1 q0 h e f] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/trip_search.so" delay=1p
Aclock   [c] [clock] to_clock
.model to_clock dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* The results are read once the bridges have ramped, 1.5 ns after the end.
Aend     f ready ended
.model ended d_buffer(rise_delay=1.5n fall_delay=1.5n)
Aback    [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
+         p0 p1 p2 p3 q0 q1 q2 q3 h e s ready]
+        [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
+         tp0 tp1 tp2 tp3 tq0 tq1 tq2 tq3 searching edge stalled finished] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)

* input and trim pins
Blevel   level  0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+                   + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9)
Bresult  result 0 v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6)
+                     + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) - 1024) * lsb / 2
Bdiff    diff   0 v = (v(level) - 512) * lsb
Bplus    inp    0 v = vcm + v(diff) / 2
Bminus   inn    0 v = vcm - v(diff) / 2
Btrimp3  trimp3 0 v = v(tp3) * vdd
Btrimp2  trimp2 0 v = v(tp2) * vdd
Btrimp1  trimp1 0 v = v(tp1) * vdd
Btrimp0  trimp0 0 v = v(tp0) * vdd
Btrimq3  trimq3 0 v = v(tq3) * vdd
Btrimq2  trimq2 0 v = v(tq2) * vdd
Btrimq1  trimq1 0 v = v(tq1) * vdd
Btrimq0  trimq0 0 v = v(tq0) * vdd

* signed trim code, +c with magnitude c on P
Bcode    code   0 v = 8*v(tp3) + 4*v(tp2) + 2*v(tp1) + v(tp0)
+                   - 8*v(tq3) - 4*v(tq2) - 2*v(tq1) - v(tq0)
Xdut     supply 0 clock inp inn trimp3 trimp2 trimp1 trimp0 trimq3 trimq2 trimq1 trimq0
+        out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
* XSPICE lowers the truncation tolerance to 1 for its bridges.  The default
* of 7 is kept, because the 60 ps step bounds the analog time points.
set xtrtol=7
stop when v(finished) > 0.5
tran 60p 600n
let last = length(time) - 1
let done = v(finished)[last]
if done < 0.5
  echo "error: the search sequence did not finish"
else
  meas tran began when v(searching)=0.5 rise=1
  let read_at = began + 1.5n
  meas tran before find v(result) at=$&read_at
  let after = v(result)[last]
  let trim_code = v(code)[last]
  let stalled_flag = v(stalled)[last]
  let edge_flag = v(edge)[last]
  let vos_mv = 1000 * before
  let vos_trimmed_mv = 1000 * after
  if stalled_flag > 0.5
    echo "error: a decision did not settle within the longest evaluation phase"
  else
    if edge_flag > 0.5
      echo "error: a trip point lies at or beyond the edge of its window"
    else
      echo "vos_mv = $&vos_mv"
      echo "trim_code = $&trim_code"
      echo "vos_trimmed_mv = $&vos_trimmed_mv"
    end
  end
end
.endc

.end
