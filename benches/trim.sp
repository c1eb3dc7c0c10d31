* trim.sp: trip points over the trim codes and two trim searches
*------------------------------------------------------------------------------

* sweep = 1 selects every code and no search.  slow = 1 stretches each
* reset phase to that of a 3.84 MHz clock, so the off switches leak through
* it.
.param sweep = 0
.param slow  = 0
.param lsb   = 0.0625m
.csparam marks = {sweep > 0.5 ? 31 : 18}
Vsupply  supply 0 {vdd}
Vsweep   sweep  0 {sweep * vdd}

* The bench clock ends each evaluation phase once the NAND latch holds the
* decision that XA and XB have made.
Bsettled settled 0 v = vdd * ((v(xdut.xan) < vdd/2) * (v(out) < vdd/2) * (v(outb) > vdd/2)
+                             + (v(xdut.xbn) < vdd/2) * (v(out) > vdd/2) * (v(outb) < vdd/2))

* digital side
.include $ROOT/benches/bench_clock.spice
Xtiming  settled c s bench_clock vdd={vdd} reset={slow > 0.5 ? 130n : 3.5n}
Aconvert [out sweep] [out_d sweep_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Asteps   [c out_d sweep_d]
+        [l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 p3 p2 p1 p0 q3 q2 q1 q0
+         r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 k4 k3 k2 k1 k0 m e h f] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/trim_steps.so" delay=1p
Aclock   [c] [clock] to_clock
.model to_clock dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* The results are read once the bridges have ramped, 1.5 ns after the end.
Aend     f ready ended
.model ended d_buffer(rise_delay=1.5n fall_delay=1.5n)
Aback    [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 p0 p1 p2 p3 q0 q1 q2 q3
+         r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 k0 k1 k2 k3 k4 m e h s ready]
+        [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 tp0 tp1 tp2 tp3 tq0 tq1 tq2 tq3
+         b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 g0 g1 g2 g3 g4
+         mark edge searched stalled finished] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)

* input and trim pins
Blevel   level  0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+                   + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10)
Bdiff    diff   0 v = (v(level) - 1024) * lsb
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
Xdut     supply 0 clock inp inn trimp3 trimp2 trimp1 trimp0 trimq3 trimq2 trimq1 trimq0
+        out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

* Each step reports its trip point, or the injected level of a search, in
* 0.0625 mV steps, with its code signed: +c puts magnitude c on P.
Bresult  result 0 v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6)
+                     + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) - 1024) * lsb
Bcode    code   0 v = (2*v(g4) - 1) * (8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0))

.control
set num_threads=1
* XSPICE lowers the truncation tolerance to 1 for its bridges.  The default
* of 7 is kept, because the 60 ps step bounds the analog time points.
set xtrtol=7
stop when v(finished) > 0.5
tran 60p 12u
let last = length(time) - 1
let done = v(finished)[last]
let stalled_flag = v(stalled)[last]
if done < 0.5
  echo "error: the sequence did not finish"
else
  if stalled_flag > 0.5
    echo "error: a decision did not settle within the longest evaluation phase"
  else
    let index = 1
    dowhile index le marks
      meas tran marked when v(mark)=0.5 rise=$&index
      let read_at = marked + 1.5n
      meas tran found find v(result) at=$&read_at
      meas tran applied find v(code) at=$&read_at
      meas tran beyond find v(edge) at=$&read_at
      meas tran search find v(searched) at=$&read_at
      let found_mv = 1000 * found
      let trip_mv = found_mv + 0.03125
      if search gt 0.5
        echo "search from $&found_mv mV: code $&applied"
      else
        if beyond gt 0.5
          echo "trip at code $&applied: beyond $&trip_mv mV"
        else
          echo "trip at code $&applied: $&trip_mv mV"
        end
      end
      let index = index + 1
    end
  end
end
.endc

.end
