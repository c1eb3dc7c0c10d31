* offset.sp: input offset of the comparator before and after the trim search
*------------------------------------------------------------------------------

* One transient a sample.  The bench sequencer of benches/trip_search.v,
* co-simulated with the state machine of rtl/trim_search.v in one library,
* finds the trip point at trim code zero by a 9-bit successive
* approximation of 0.125 mV steps over +-32 mV, runs the trim search with
* the input at zero, and finds the trip point again at the code found by a
* 7-bit approximation over +-8 mV.  The last level is set at 296 ns.  The
* input is an ideal source set by the sequencer; the trim pins follow the
* state machine.  vos_mv and vos_trimmed_mv are the trip points, half a
* step above the last level that OUT called low; trim_code is signed, +c
* with TRIM[4] high.

.param lsb = 0.125m
Vsupply  supply 0 {vdd}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n 5.9n 12n)

* digital side
Aconvert [clock out] [clock_d out_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
Asearch  [clock_d out_d] [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 s4 s3 s2 s1 s0 p1 p0] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/trip_search.so"
Aback    [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 s0 s1 s2 s3 s4 p0 p1]
+        [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 t0 t1 t2 t3 t4 phase0 phase1] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)

* input and trim pins
Blevel   level  0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+                   + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9)
Bdiff    diff   0 v = (v(level) - 512) * lsb
Bplus    inp    0 v = vcm + v(diff) / 2
Bminus   inn    0 v = vcm - v(diff) / 2
Btrim4   trim4  0 v = v(t4) * vdd
Btrim3   trim3  0 v = v(t3) * vdd
Btrim2   trim2  0 v = v(t2) * vdd
Btrim1   trim1  0 v = v(t1) * vdd
Btrim0   trim0  0 v = v(t0) * vdd
* signed trim code, +c with TRIM[4] high
Bcode    code   0 v = v(t4) * (8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))
+                   - (1 - v(t4)) * (8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))
Xdut     supply 0 clock inp inn trim4 trim3 trim2 trim1 trim0 out outb comparator
Cout     out    0 10f
Coutb    outb   0 10f

.control
set num_threads=1
tran 50p 306n
meas tran searching when v(phase0)=0.5 rise=1
let before_end = searching + 1n
meas tran before find v(diff) at=$&before_end
meas tran phase_high find v(phase1) at=305n
meas tran phase_low find v(phase0) at=305n
meas tran after find v(diff) at=305n
meas tran applied find v(code) at=305n
let trim_code = applied
let vos_mv = 1000 * before + 0.0625
let vos_trimmed_mv = 1000 * after + 0.0625
* the lowest and highest levels of a window do not bound a trip point
let inside = (before gt -0.03195) & (before lt 0.0318) & (after gt -0.00795) & (after lt 0.0078)
if (phase_high < 0.5) | (phase_low < 0.5)
  echo "error: the search sequence did not finish"
else
  if inside = 0
    echo "error: a trip point lies at or beyond the edge of its window"
  else
    echo "vos_mv = $&vos_mv"
    echo "trim_code = $&trim_code"
    echo "vos_trimmed_mv = $&vos_trimmed_mv"
  end
end
.endc

.end
