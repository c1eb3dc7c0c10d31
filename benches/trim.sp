* trim.sp: trip points over the trim codes and two trim searches
*------------------------------------------------------------------------------

* One transient.  The bench sequencer of benches/trim_steps.v, co-simulated
* with the state machine of rtl/trim_search.v in one library, finds the trip
* point in steps of 0.0625 mV at code zero, at each single-bit code and at
* codes 3, 7 and 15, all of both signs, and at code -9.  It then runs the
* trim search twice with the input held at an injected offset, half-way
* between the trip points of codes +7 and +8 and of codes -8 and -9.  The
* code of a step is read before the edge that ends it, and its trip point
* after.  sweep = 1 selects every code and no search.  The trip point is
* half a step above the last level that OUT called low.  Codes are printed
* signed: +c sets TRIM[4] and puts magnitude c on P.  The clock period is
* 12 ns here; a run with clock_period set to that of 3.84 MHz shows the
* leakage of the full phases.  The post script turns the lines into
* figures.

.param clock_period = 12n
.param sweep        = 0
.param lsb          = 0.0625m
.param periods      = {sweep > 0.5 ? 640 : 350}
Vsupply  supply 0 {vdd}
Vclock   clock  0 pulse(0 {vdd} 2n 0.1n 0.1n {clock_period/2 - 0.1n} {clock_period})
Vsweep   sweep  0 {sweep * vdd}
Vstop    stop   0 {2n + periods * clock_period}
Vmarks   marks  0 {sweep > 0.5 ? 31 : 16}

* digital side
Aconvert [clock out sweep] [clock_d out_d sweep_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
Asteps   [clock_d out_d sweep_d]
+        [l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 s4 s3 s2 s1 s0 m e q f] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/trim_steps.so"
Aback    [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 s0 s1 s2 s3 s4 m e q f]
+        [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 t0 t1 t2 t3 t4 mark edge searching finished] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)

* input and trim pins
Blevel   level  0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+                   + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10)
Bdiff    diff   0 v = (v(level) - 1024) * lsb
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
op
let value = v(stop)
set stop = "$&value"
let value = v(marks)
set fixed = "$&value"
destroy all

stop when v(finished) > 0.5
tran 50p $stop
let done = v(finished)[length(v(finished)) - 1]
if done < 0.5
  echo "error: the sequence did not finish"
else
  let index = 1
  dowhile index le $fixed
    meas tran marked when v(mark)=0.5 rise=$&index
    let after = marked + 2n
    meas tran found find v(diff) at=$&after
    meas tran beyond find v(edge) at=$&after
    let before = marked - 2n
    meas tran applied find v(code) at=$&before
    let trip_mv = 1000 * found + 0.03125
    if beyond gt 0.5
      echo "trip at code $&applied: beyond $&trip_mv mV"
    else
      echo "trip at code $&applied: $&trip_mv mV"
    end
    let index = index + 1
  end

  let index = 1
  dowhile index le 2
    if $fixed = 31
      break
    end
    meas tran ended when v(searching)=0.5 fall=$&index
    let before = ended - 2n
    meas tran injected find v(diff) at=$&before
    meas tran applied find v(code) at=$&before
    let from_mv = 1000 * injected
    echo "search from $&from_mv mV: code $&applied"
    let index = index + 1
  end
end
.endc

.end
