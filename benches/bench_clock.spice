*------------------------------------------------------------------------------
* bench_clock.spice: self-timed clock of the co-simulated benches
*------------------------------------------------------------------------------

* CLOCK rises at 2 ns and then RESET after each fall.  It falls 0.1 ns after
* SETTLED rises, or 10 ns after its own rise, which also sets STALLED for
* good.  It stays low while SETTLED is still high.  The logic is XSPICE's
* own, because a co-simulated model cannot take back a time step that the
* analog solver rejects.
.subckt bench_clock settled clock stalled vdd=1.2 reset=3.5n
Vstart   start 0 pwl(0 0 1.95n 0 2n {vdd})
Aconvert [settled start] [settled_d start_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* phase timers
Aended   settled_d ended margin
.model margin d_buffer(rise_delay=0.1n fall_delay=1p)
Arested  clock_n rested reset_phase
.model reset_phase d_buffer(rise_delay={reset} fall_delay=1p)
Aexpired clock expired longest
.model longest d_buffer(rise_delay=10n fall_delay=1p)

* clock flip-flop, set and cleared only
Alow     low pulldown
.model pulldown d_pulldown
Ahigh    high pullup
.model pullup d_pullup
Anot     ended not_ended inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
Aset     [rested start_d not_ended] set gate_and
.model gate_and d_and(rise_delay=1p fall_delay=1p)
Aclear   [ended expired] clear gate_or
.model gate_or d_or(rise_delay=1p fall_delay=1p)
Aflop    low low set clear clock clock_n flop
.model flop d_dff(ic=0 set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Astall   high expired low low stalled stall_n flop
.ends bench_clock
