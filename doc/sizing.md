<!--
  sizing.md: schematic-level sizing study of the comparator
-->

# Clocked Comparator: Sizing Study at Schematic Level

## 1 Design

The comparator (`spice/comparator.spice`) is a StrongARM latch with a PMOS input pair. While CLK is low, NMOS switches hold the integration nodes P and Q and the latch outputs XA and XB at VSS, and the tail switch is off. When CLK rises, the tail switch connects the source of the pair to VDD. P and Q charge at rates set by the input, and once they pass the threshold of the latch PMOS the cross-coupled pair regenerates. XB high means INP above INN. XA and XB each drive one inverter, and a NAND latch behind the inverters holds the decision. During reset both inverter outputs are high and the latch holds, so OUT is valid for a whole clock period. Because XA and XB drive only the inverters, the state of the held decision does not load them unequally. An earlier version drove a NOR latch from XA and XB directly, and its trip point depended on the previous decision.

The clock buffer is two small inverters followed by a slow inverter at 1.5 um length. Its output CLKB drives the tail switch and all four reset switches, so both clock edges that move P and Q are controlled (finding R4). The tail switch is 16 um wide. Its gate loads CLKB and slows both edges, and it keeps the source of the pair close to VDD during integration.

The trim adds capacitance to one node or the other in binary groups of the trim array `mim_trim`: 4, 2 and 1 units, and the LSB as a series pair of units (R7). The block takes one enable a group and side, TRIMP[3:0] for P and TRIMQ[3:0] for Q. The trim state machine still searches a sign-and-magnitude code, in which a positive code puts its magnitude on P and moves the trip point negative, and decodes it into the enables in its own RTL (`rtl/trim_decode.v`, Section 10). A used group has its lower plate switched to VSS. An unused group has its lower plate switched to its own node, P or Q, so that it adds no capacitance and never floats (R10). The two switches of a group are NMOS devices scaled with its weight, 0.15 um, 0.3 um, 0.6 um and 1.2 um for bits 0 to 3, so that the gate capacitance that an unused group's switch adds to its node also scales with the weight. The switch to the node passes P or Q up to about VDD less a threshold, beyond the level at which the latch has decided. An enable drives the switch to VSS directly and, through an inverter of its own, the switch to the node.

An earlier trim left unused plates floating during the decision and reset them on the internal clock each cycle. Its reset pulled each floating plate down from about 1 V while P and Q were still high, which kicked back about 6.5 mV at tt on the falling clock edge, and its single-bit weights were 2.3 LSB apart instead of 2 because a floating plate still couples through its parasitic capacitance. Both were measured on a parameterised copy of the schematic under `build/dev/`, which is not committed.

## 2 Device sizes

The devices of the comparator are listed below, all of them sg13_lv_nmos, sg13_lv_pmos or cap_cmim.

| Device | Instance | Type | W / L (um) |
|---|---|---|---|
| Input pair | Xpair (pair_pmos_input) | PMOS | 8 fingers of 0.5 / 0.15 a side |
| Tail switch | XT | PMOS | 16 / 0.13 |
| Latch PMOS | XPA, XPB | PMOS | 0.5 / 0.13 |
| Latch NMOS | Xlatch (pair_nmos_min) | NMOS | 2 fingers of 0.3 / 0.13 a side |
| Reset switches of P, Q, XA, XB | XRP, XRQ, XRA, XRB | NMOS | 0.3 / 0.13 |
| Clock buffer, first two stages | XC1 to XC4 | NMOS, PMOS | 0.3 / 0.13, 0.6 / 0.13 |
| Clock buffer, last stage | XC5, XC6 | NMOS, PMOS | 0.3 / 1.5, 0.9 / 1.5 |
| Inverters on XA and XB | XIA1 to XIB2 | NMOS, PMOS | 0.3 / 0.13, 0.6 / 0.13 |
| NAND latch | XLA1 to XLB4 | NMOS, PMOS | 0.6 / 0.13 |
| Trim capacitors | Xcaps (mim_trim) | cap_cmim | 1.22 x 1.22 units: 4 fixed a node, groups of 4, 2, 1; a series pair of 1.15 x 1.15 units (Section 9) |
| Trim switches, bits 0 to 3 | XPS0 to XQT3 | NMOS | 0.15, 0.3, 0.6, 1.2 / 0.13 |
| Trim enable inverters | XPN0 to XQI3 | NMOS, PMOS | 0.3 / 0.13 |

## 3 Results over the corners

Every figure in this section comes from `signoff sim signoff/comparator.toml BENCH --schematic` at commit a6f3dea, run for each of the benches decision, offset, current, kickback and trim, with the 40 fixed-seed mismatch samples that the offset row asks for. The schematic netlists carry no wiring. `signoff run signoff/comparator.toml` at the same commit, which runs the same schematic netlists because there is no layout, gave the same figures.

The binding rows of the specification and the own trim rows are summarised below, with the worst corner, the margin to the limit and the margin to the design target of Section 4 of the Design Plan.

| Row | Limit | Design target | Worst | Corner | Margin to limit | Against the target |
|---|---|---|---|---|---|---|
| decision_time | 5 ns | 3.5 ns | 4.64 ns | ss_cold, code -15, OUT falling | 7 % | missed by 1.14 ns |
| offset_sigma | 10 mV | 6 mV | 6.82 mV | ff_hot | 32 % | missed by 0.82 mV |
| supply_current | 10 uA | 3 uA | 1.20 uA | ff_hot | 88 % | met |
| kickback | 5 mV | 3.5 mV | 3.18 mV | ff_cold, rising edge | 36 % | met |
| trim_step_max (own) | 2.5 mV | | 2.31 mV | ff_hot | 8 % | |
| trim_dnl (own) | +-0.5 LSB | | 0.18 LSB | ss_cold | 64 % | |

The decision time at each corner is given below in ns, for CLK at 50 % to OUT at 50 % with 1 mV beyond the trip point and 10 fF on OUT. Each entry is the slower of OUT rising and OUT falling, and every timed decision follows one of the opposite sign (R3). OUT held every decision through the following reset at every corner and code (hold_errors = 0).

| Corner  | Code 0 | Code +15 | Code -15 |
|---------|--------|----------|----------|
| tt      | 2.45   | 2.58     | 2.59     |
| tt_cold | 2.56   | 2.72     | 2.74     |
| tt_hot  | 2.49   | 2.58     | 2.58     |
| ss_cold | 4.26   | 4.61     | 4.64     |
| ss_hot  | 3.24   | 3.39     | 3.39     |
| ff_cold | 1.78   | 1.88     | 1.88     |
| ff_hot  | 2.03   | 2.08     | 2.08     |

A held magnitude of 15 adds about 16 fF to one node and slows the decision at ss_cold by 0.38 ns, 9 % (S1). OUT falling is slower than OUT rising by 0.1 ns to 0.2 ns, because it takes one more gate of the NAND latch.

The untrimmed offset over 40 samples is given below in mV. The mean is the systematic offset plus the sampling error of 40 samples.

| Corner  | Sigma | Mean | Largest magnitude |
|---------|-------|------|-------------------|
| tt      | 4.57  | 0.39 | 10.56 |
| tt_cold | 4.33  | 0.39 | 10.56 |
| tt_hot  | 5.55  | 0.57 | 12.31 |
| ss_cold | 4.07  | 0.57 | 10.19 |
| ss_hot  | 4.56  | 0.50 | 10.31 |
| ff_cold | 4.73  | 0.35 | 10.94 |
| ff_hot  | 6.82  | 0.46 | 14.69 |

The kickback and the supply current are given below. The kickback is the peak excursion of either input from its source voltage through 330 Ohm, in the 30 ns after each clock edge and over the whole period. The current is the average over four periods at 3.84 MHz with TRIM[4] high and magnitude 15.

| Corner  | Kick, rising edge (mV) | Kick, falling edge (mV) | Kick, period (mV) | Supply current (uA) |
|---------|------|------|------|------|
| tt      | 2.12 | 1.20 | 2.12 | 0.73 |
| tt_cold | 2.18 | 1.23 | 2.18 | 0.70 |
| tt_hot  | 1.53 | 1.19 | 1.53 | 0.87 |
| ss_cold | 1.77 | 1.03 | 1.77 | 0.71 |
| ss_hot  | 1.26 | 0.90 | 1.26 | 0.74 |
| ff_cold | 3.18 | 1.63 | 3.18 | 0.75 |
| ff_hot  | 1.75 | 1.48 | 1.75 | 1.20 |

The rising edge kicks harder at every corner. There the tail switch lifts the source of the pair by a few hundred millivolts, and the gate-source capacitance of the pair carries that to both inputs. The supply current is close to the C V f estimate of Section 4: P and Q (about 45 fF each with the fixed units), XA, XB and the clock buffer switch some 150 fF to 200 fF once a period, which at 1.2 V and 3.84 MHz is 0.7 uA to 0.9 uA. The rise at ff_hot is leakage.

## 4 Trim design

The trim steps at each corner are given below in mV, from the trim bench: the mean step to code 15, the single-bit weights of the P side, the largest local step and the worst DNL over the steps 0 to 1, 1 to 2, 2 to 3, 3 to 4 and 7 to 8 of both signs, and the range to code 15 on the smaller side. The carries 3 to 4 and 7 to 8 are taken directly, because single-bit weights do not add up at the carries (S4). Every other local step repeats one of the measured ones with more capacitance already on the node, which makes it smaller.

| Corner  | Mean step | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Largest step | DNL (LSB) | Range |
|---------|------|------|------|------|-------|------|------|-------|
| tt      | 1.73 | 1.81 | 3.81 | 7.63 | 14.81 | 2.00 | 0.15 | 26.0 |
| tt_cold | 1.48 | 1.56 | 3.25 | 6.50 | 12.63 | 1.69 | 0.14 | 22.1 |
| tt_hot  | 1.95 | 2.00 | 4.19 | 8.44 | 16.56 | 2.25 | 0.15 | 29.2 |
| ss_cold | 1.11 | 1.19 | 2.44 | 4.94 | 9.56  | 1.31 | 0.18 | 16.7 |
| ss_hot  | 1.82 | 1.94 | 3.94 | 7.94 | 15.50 | 2.06 | 0.14 | 27.3 |
| ff_cold | 1.77 | 1.88 | 3.88 | 7.75 | 15.13 | 2.06 | 0.16 | 26.6 |
| ff_hot  | 1.97 | 2.00 | 4.19 | 8.44 | 16.62 | 2.31 | 0.18 | 29.5 |

The largest local step stays at or below 2.5 mV at every corner, with 0.19 mV to spare at ff_hot (R2). The largest steps are the carries 3 to 4 and 7 to 8, which are 15 % to 18 % above the mean step because each added unit counts against a node that has already grown. At ss and -40 C the 15 steps reach 16.7 mV, while the worst of the 40 untrimmed samples there is 10.19 mV and one step is at most 1.31 mV, so the range covers the worst sample plus one step with 5.2 mV to spare.

Leakage (R10) was checked at ff_hot by running the trim bench with the clock period of 3.84 MHz, so that every measured decision follows a full hold and reset phase of 130 ns each in which the off switches leak: `signoff sim signoff/comparator.toml trim --schematic --corner ff_hot --at clock_period=260.4n` at commit a6f3dea. It gave the same trip points as the bench at its 12 ns period to the 0.0625 mV resolution of the search: mean step 1.97 mV, largest step 2.31 mV and DNL 0.18 LSB. With every unused plate tied to its node, the leakage of the off switches has nothing to move.

The fixed capacitance sets the balance between the trim step at ff_hot and the decision time at ss_cold. The variants below were run on the parameterised copy of the schematic (not committed) with the trip point found to 0.04 mV; they led to the present sizes.

| Fixed units a node | Tail width (um) | Largest step at ff_hot (mV) | Decision at ss_cold, code 15 (ns) | Kickback at ff_cold (mV) |
|---|---|---|---|---|
| 10 | 8  | 2.56 | 4.54 | 4.46 |
| 12 | 8  | 2.34 | 4.82 | |
| 10 | 16 | 2.30 | 4.61 | 2.96 |

The wider tail switch loads CLKB more, which slows its edges to 1.1 ns to 2.4 ns (falling) and 1.75 ns to 2.7 ns (rising) over the corners. That halved the kickback of the rising edge at ff_cold and also lowered the trim step at ff_hot, at a cost of 0.1 ns at ss_cold. At the hot corners the edges are slower than the 1 ns to 2 ns of Section 3.1 of the Design Plan. Shortening the last buffer stage to 1.2 um brought them inside that window but raised the largest trim step at ff_hot to 2.46 mV.

## 5 Offset with the length and width terms

The offset samples draw every mismatch term of the PDK's model: threshold and mobility for each device by its area, and the 2 nm length and 4 nm width errors for every drawn device regardless of area (R6). At ff and 125 C the sigma is 6.82 mV, inside the 10 mV limit but 0.82 mV above the 6 mV design target. The input pair alone gives 4.27 mV there (40 samples of the pair bench of the primitive guide), so about 5.3 mV comes from the rest, mainly the latch devices (two NMOS fingers of 0.3 um by 0.13 um and one PMOS of 0.5 um by 0.13 um a side), whose own mismatch is divided by the small gain of the integration phase at that corner. Larger latch devices would lower it at some cost in decision time, and this is left open for the layout work, where the decision time after extraction decides how much can be spent.

## 6 Trim search in the offset bench

This section and the next give the benches and their figures at the commits named. Their windows and clock were changed to cut the CPU cost, as Section 10 describes.

The offset bench (`benches/offset.sp`) now holds the whole calibration of one sample in one transient (R1). A bench sequencer (`benches/trip_search.v`), co-simulated through d_cosim with the state machine of `rtl/trim_search.v` inside it, first finds the trip point at code zero by a successive approximation of 0.125 mV steps, then releases the state machine with the input at zero, and after DONE finds the trip point again at the code found. The first approximation covers +-32 mV in 9 decisions and the second +-8 mV in 7; both were 10 decisions over +-64 mV until commit 0aebe01, and a trip point on the edge of a window gives no figure. The input is an ideal source that the sequencer sets; the sequencer and the ideal source stay in `benches/`. The clock runs at 12 ns, which leaves 6 ns for a decision and 6 ns for reset, and the state machine takes one decision a step. The library is built by `make` into `build/cosim/` with `ngspice vlnggen`.

ngspice 45 stops with a segmentation fault when a deck holds two d_cosim instances, even two of the same library, so the state machine is instantiated inside the sequencer and both are one library. Separate vector ports of the model also did not keep their declared order, so the sequencer's outputs leave as one vector. The state machine alone is built as well, as `build/cosim/trim_search.so`.

The results of `signoff run signoff/comparator.toml` at commit d0a1ada are given below in mV, 40 samples a corner. Every sample ends inside the +-3 mV of the offset_trimmed row. The nominal run without mismatch gives the systematic offset, -0.06 mV at every corner, within the +-1 mV of the systematic_offset row (R9).

| Corner  | Untrimmed sigma | Largest untrimmed | Trimmed, least | Trimmed, greatest | Largest magnitude used |
|---------|------|-------|-------|------|---|
| tt      | 4.58 | 10.56 | -1.81 | 1.94 | 5 |
| tt_cold | 4.34 | 10.56 | -1.56 | 1.56 | 6 |
| tt_hot  | 5.55 | 12.31 | -2.06 | 2.31 | 5 |
| ss_cold | 4.07 | 10.19 | -1.19 | 1.31 | 8 |
| ss_hot  | 4.58 | 10.31 | -1.94 | 1.94 | 5 |
| ff_cold | 4.73 | 10.94 | -1.81 | 1.56 | 5 |
| ff_hot  | 6.82 | 14.69 | -2.06 | 2.19 | 7 |

The untrimmed figures agree with those of the bisection bench of Section 3 to 0.01 mV in sigma. With the narrower windows of the present bench, `signoff sim signoff/comparator.toml offset --schematic` on the working tree that became commit 55e04de gave the same three figures for each of the 238 runs that were compared with a run of the bench of commit aa78112, and the same rows: 6.82 mV of sigma at ff_hot and trimmed offsets from -2.06 mV to 2.31 mV. The residual after a search lies between zero and one local step on the side of the original offset, because each bit is kept while the sign is unchanged; the largest, 2.31 mV at tt_hot, is one step there.

The time step of this bench is held at 50 ps. With 100 ps and the earlier 20 ns clock, of five samples tried one at ff_hot found its trip point 0.5 mV away from that of the bisection bench and of a 20 ps run, and another at ff_hot stopped with "timestep too small"; at 50 ps both agreed with the bisection bench.

## 7 Trim search in the trim bench

The trim bench (`benches/trim.sp`) is now one transient for each corner. A second bench sequencer (`benches/trim_steps.v`), built with the state machine into one library like that of the offset bench, first finds the trip point at code zero over +-64 mV in 0.0625 mV steps (11 decisions), then at +1, +2, +3, +4, +7, +8, +15, -1, -2, -3, -4, -7, -8, -9 and -15. Each of these is found over a window of 128 levels (8 mV, 7 decisions) centred on the line from code zero through the last trip point of the same sign, and found again over the whole range when it ends on an edge of the window, as the trip points of the LSB-doubled fault below do. A trip point on an edge of the whole range is printed as such, and the post script refuses the run. The transient stops one period after the sequence ends. The successive approximation itself is `benches/trip_sar.v`, which the offset bench now shares; the offset sequencer built on it was checked against the one it replaced with 300 random decision streams in Icarus, and every output matched on every clock.

The bench then runs the trim search twice, with the input held at an injected offset. The first lies half-way between the trip points of +7 and +8 and the second half-way between those of -8 and -9, so a right search ends on +7 and on -8, and between them every magnitude bit is kept once and dropped once. The search error is the distance in codes from the code found to the code whose measured step holds the injected offset, the worse of the two, and the trim_search_error row holds it at or below 1 LSB at every corner. A first version injected 5.5 and 10.5 mean steps from code zero, but because the low codes step about 15 % above the mean, the second injection fell 0.1 mV inside the step from -9 to -10 at tt and a right search left 0.95 LSB; that figure measured the integral nonlinearity, not the search.

The results of `signoff sim signoff/comparator.toml trim --schematic` at commit aa78112, with windows of 256 levels and no retry, are given below; at commit 8d2b56c the same command gave the same trip point at every code of every corner: the mean step, the bit-0 weight of the P side, the largest local step and the worst DNL in mV and LSB, the range on the smaller side in mV, and the codes that both searches found.

| Corner  | Mean step | Bit 0 | Largest step | DNL (LSB) | Range | Search +7 | Search -8 | Error (LSB) |
|---------|------|------|------|------|------|---|----|---|
| tt      | 1.73 | 1.81 | 2.00 | 0.15 | 26.0 | 7 | -8 | 0 |
| tt_cold | 1.48 | 1.56 | 1.69 | 0.14 | 22.1 | 7 | -8 | 0 |
| tt_hot  | 1.95 | 2.00 | 2.25 | 0.15 | 29.3 | 7 | -8 | 0 |
| ss_cold | 1.11 | 1.19 | 1.31 | 0.18 | 16.7 | 7 | -8 | 0 |
| ss_hot  | 1.82 | 1.94 | 2.06 | 0.14 | 27.3 | 7 | -8 | 0 |
| ff_cold | 1.77 | 1.88 | 2.06 | 0.17 | 26.5 | 7 | -8 | 0 |
| ff_hot  | 1.97 | 2.00 | 2.31 | 0.18 | 29.5 | 7 | -8 | 0 |

The trip points agree with those of the earlier bisection bench of Section 4 within one 0.0625 mV step at every code; there each decision followed a fresh operating point, here each follows the previous decisions in one transient. At commit 8d2b56c the seven corners took 382 CPU seconds in all under `/usr/bin/time`, about 0.37 CPU seconds a decision for 146 decisions a corner and no retry, against 507 CPU seconds with the 161 decisions of commit aa78112 and about 1,000 CPU seconds for the bisection bench.

The DNL from the listed steps was compared at tt with a sweep of all 31 codes (`signoff sim signoff/comparator.toml trim --corner tt --schematic --at sweep=1`, in `tests/benches/dnl_sweep.tcl`). At commits aa78112 and 8d2b56c the sweep's worst step is 2.0 mV and its worst DNL 0.154 LSB, the same as those of the listed steps, so no step outside the list is worse. The test allows one 0.0625 mV resolution step on each side of a step (0.125 mV, or 0.072 LSB).

Two planted faults aim at these rows. Doubling both units of the series LSB (`tests/faults/lsb_doubled.patch`) gives, at ss_cold, a bit-0 weight of 3.06 mV, a largest step of 3.1 mV and a DNL of 1.58 LSB, so trim_dnl and trim_step_max fail. The step from +7 to +8 is then flat, no measured step holds the injection, and the post script leaves the search error out with a note, so that row fails unmeasured while the other two stand. The note first went out as an error line, and signoff voids every figure of a run whose post script prints one: in the 2-core CI run of commit aa78112 both LSB fault entries ended in error, not in a catch. Inverting the decision that the state machine counts (`tests/faults/inverted_sense.patch`, with the library rebuilt) sends both searches to the wrong sign, +15 and -15 at ss_cold, a search error of 23 LSB. Both were first run at ss_cold with `signoff sim` in copies of the working tree that became commit aa78112. `signoff run` plants them at every corner, and in the 2-core CI run of commit 8d2b56c all four fault entries of the comparator were caught.

## 8 CPU cost of a decision

The CPU cost of a decision was taken from the offset bench, whose 280 runs make 2,520 decisions of one 10 ns transient each (9 a sample, each from its own operating point). `/usr/bin/time -v signoff sim signoff/comparator.toml offset --schematic` at commit a6f3dea took 1,124 CPU seconds of user time and 10 of system time on this machine's 8 cores, which is 0.45 CPU seconds a decision, or 4.0 CPU seconds a sample. The decision bench, with three decisions of 40 ns clock periods in each measuring transient, came to 0.61 CPU seconds a decision (167 CPU seconds for 273 decisions).

Section 8 of the Design Plan budgets 0.3 CPU seconds a decision on the extracted netlist and 30 decisions a sample. The schematic already takes 0.45 CPU seconds, so a co-simulated offset bench of 30 decisions a sample would cost about 13.5 CPU seconds a sample and 63 CPU minutes for the 280 samples before extraction, against the 43 CPU minutes of the plan. About 0.3 CPU seconds of each transient are its operating point and set-up, which a search held in one transient (as the co-simulated bench will be) does not repeat. The whole of `make test` at commit a6f3dea took 54 CPU minutes (8 minutes 52 seconds of wall time on 8 cores). The views, own tests and primitives sign-off took 4 CPU minutes in the run recorded in the primitive guide, so about 50 fall to the comparator's `signoff run`. It was not run on a 2-core machine.

Inside the co-simulated offset bench a sample takes 27 decisions (10, the start of the search and 5 steps, then 10), under the 30 of Section 8. Four samples (at tt, ss_cold and twice at ff_hot), run alone under `/usr/bin/time` with the settings of this deck, took 11.4 to 12.4 CPU seconds each, about 0.43 CPU seconds a decision, so the 280 samples cost about 55 CPU minutes against the 43 of the plan. The budget does not close at schematic level, and it is listed on `signoff/pending`. The whole of `make test` at commit d0a1ada took 87 CPU minutes (12 minutes of wall time on 8 cores).

The windows of commit 55e04de cut a sample to 25 decisions (9, the start of the search and 5 steps, the start of the second approximation and 7, with a load cycle before each approximation) and the transient from 380 ns to 306 ns. The 287 runs (280 samples and the 7 nominal runs) then took 3,102 CPU seconds under `/usr/bin/time`, 10.8 CPU seconds a run and still about 0.43 CPU seconds a decision, while a run of CI used two other cores of the machine. That is 52 CPU minutes for the offset rows, against 43. The trim bench takes 146 decisions a corner and 6.4 CPU minutes for its seven corners (Section 7), and each of the three faults aimed at its rows runs it again at every corner.

A whole CI run on a clean clone, held to two cores of this machine by taskset (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), took 59.9 minutes of wall time at commit aa78112, 0.1 minute under the 60 minutes that CI allows, and 50.7 minutes at commit 8d2b56c (5,407 CPU seconds of user time and 33 of system time), with 790 passed and 0 failed. Of the latter, the comparator's spec check took 31 minutes and its faults check 15.5, because the three faults aimed at the trim rows each run the trim bench at seven corners on one core. Six other cores of the machine were busy with other runs part of the time. It was not run on a real 2-core machine.

The time step was tried again, with `signoff sim` on copies of the offset deck under `build/dev/` (not committed), four samples at ff_hot. With a maximum step of 100 ps a run took 28 % less CPU time but one trimmed offset moved by 0.375 mV; with 200 ps, or with 200 ps to 500 ps and a tighter truncation error (trtol=1), the untrimmed offsets moved by up to 5.8 mV; with 200 ps and reltol=1e-4 they stayed within 0.125 mV but the run took 15 % more CPU time than at 50 ps. A 25 ps step gave exactly the figures of 50 ps at 1.8 times the CPU time, so 50 ps stays.

## 9 Trim on the extracted array

Sections 3 to 8 give the figures of the schematic with 10 fixed units of 1.15 um a node. The trim array `mim_trim` is now laid out for the on-minus-off capacitance of its groups (the primitive guide, Section 11), and the comparator's benches were run with its extracted netlist in place of its schematic. A working configuration, `build/extarray/comparator.toml`, is `signoff/comparator.toml` with `schematic = "build/extarray/mim_trim.spice"` for the cell mim_trim, a copy of the netlist that `signoff run signoff/primitives.toml` extracted at commit 280a185, and no fault entries. Everything else of the comparator stays at schematic level.

The extracted array adds its wiring and the loss of the switched plates to P and Q. With 10 fixed units every extracted array tried took 5.35 ns to 5.51 ns to decide at ss_cold, and some left only 8.4 mV to 9.4 mV of trim range there, under the 10.2 mV of the worst untrimmed sample (finding P14). The fixed count was therefore derived again on the extracted array against the decision time at ss_cold and the largest step at ff_hot, with `signoff sim` of the decision and trim benches on working configurations that held the extracted netlists of scratch builds of the final map with 5 and 4 fixed units (not committed):

| Fixed units a node | Decision at ss_cold (ns) | Largest step at ff_hot (mV) | DNL at ff_hot (LSB) | Range at ss_cold (mV) |
|---|---|---|---|---|
| 5 | 4.91 | 1.81 | 0.29 | 12.2 |
| 4 | 4.74 | 1.88 | 0.27 | 13.0 |

Four fixed units a node leave 5 % on the decision time and 25 % on the largest step, and the range at ss_cold covers the worst untrimmed sample there (10.56 mV) and one step with 1.4 mV to spare. The schematic now carries 4 fixed units of 1.22 um, groups of 1.22 um units and an LSB pair of 1.15 um units, and the array's cell script reads all three from it.

The results of `signoff run build/extarray/comparator.toml` at commit 280a185 are given below, 40 samples a corner for the offset rows. Every binding row and every own row holds at every corner.

| Corner | Decision (ns) | Offset sigma (mV) | Worst untrimmed (mV) | Trimmed (mV) | Current (uA) | Kickback (mV) | Systematic (mV) |
|---|---|---|---|---|---|---|---|
| tt      | 2.63 | 4.57 | 11.31 | -1.56 to 1.31 | 0.75 | 2.11 | 0.06 |
| tt_cold | 2.80 | 4.34 | 11.19 | -1.31 to 1.19 | 0.75 | 2.18 | 0.06 |
| tt_hot  | 2.61 | 5.43 | 12.56 | -1.69 to 1.81 | 0.88 | 1.52 | -0.06 |
| ss_cold | 4.74 | 4.07 | 10.56 | -0.81 to 0.94 | 0.72 | 1.77 | 0.06 |
| ss_hot  | 3.45 | 4.52 | 10.69 | -1.56 to 1.56 | 0.76 | 1.25 | 0.06 |
| ff_cold | 1.91 | 4.70 | 11.56 | -1.94 to 1.31 | 0.77 | 3.17 | -0.06 |
| ff_hot  | 2.10 | 6.67 | 15.06 | -1.56 to 1.31 | 1.22 | 1.75 | -0.06 |

The trim bench of the same run is given below in mV, as in Section 4, with the codes that the two searches found.

| Corner | Mean step | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Largest step | DNL (LSB) | Range | Searches |
|---|---|---|---|---|---|---|---|---|---|
| tt      | 1.33 | 1.50 | 2.94 | 6.00 | 11.31 | 1.69 | 0.27 | 19.9 | 7, -8 |
| tt_cold | 1.14 | 1.31 | 2.50 | 5.19 | 9.75  | 1.44 | 0.26 | 17.1 | 7, -8 |
| tt_hot  | 1.48 | 1.56 | 3.13 | 6.56 | 12.44 | 1.88 | 0.27 | 22.2 | 7, -8 |
| ss_cold | 0.87 | 1.00 | 1.94 | 3.94 | 7.38  | 1.06 | 0.23 | 13.0 | 7, -8 |
| ss_hot  | 1.40 | 1.56 | 3.06 | 6.31 | 11.88 | 1.75 | 0.25 | 20.9 | 7, -8 |
| ff_cold | 1.35 | 1.44 | 2.88 | 6.06 | 11.44 | 1.75 | 0.30 | 20.2 | 7, -8 |
| ff_hot  | 1.48 | 1.50 | 3.06 | 6.50 | 12.44 | 1.88 | 0.27 | 22.2 | 7, -8 |

Both searches end on the right code at every corner (search error 0 LSB). Against Section 4 the mean step fell by 22 % to 25 %. Each switched unit loses a fifth of its capacitance to the shields while its plate net is tied to its node, and the array adds 4.3 fF to P and Q at code zero against the schematic of Section 4 (25.97 fF against 21.7 fF for ten units), in spite of the smaller fixed count. The DNL rose from about 0.16 LSB to about 0.27 LSB, and bit 0 lies within 5 % of half of bit 1 at every corner, which is about the 0.0625 mV resolution of the search. On the earlier arrays of the primitive guide, Section 11, the same bench gave a DNL of 0.68 LSB to 0.81 LSB at every corner (attempt 2, 10 fixed units) and 0.57 LSB to 0.69 LSB (attempt 5), because their LSB stepped short (finding P13).

At schematic level the same schematic has none of the array's loss and wiring, so its steps are up to 2.2 times those above. `signoff run signoff/comparator.toml` on the same tree gives a largest step of 2.63 mV to 4.19 mV (over the 2.5 mV of trim_step_max at every corner) and 31 of 280 trimmed samples outside +-3 mV (worst -4.06 mV at ff_hot), and both stand on `signoff/pending` as rows of the schematic. Its decision takes at most 3.89 ns (ss_cold), its DNL is at most 0.43 LSB and every other row holds. The LSB-doubled fault entry aimed at trim_step_max can catch nothing while the clean schematic misses that row, and stands on `signoff/pending` too; the same patch is caught by trim_dnl. The comparator's own configuration moves to the extracted netlists once the block is laid out.

## 10 CI cost

The sign-off runs of the comparator made up most of the cost of CI. A clean clone at commit c680794 cost about 485 reference units held to two cores (Design Plan, Section 8), where one unit is the CPU time of the nominal offset run at tt on the schematic at that commit (`signoff sim signoff/comparator.toml offset --schematic --corner tt --samples 0`). The cost was brought under 200 units by one design change and by changes to the benches. Each is described below with its effect on CPU time and on the figures. This machine's speed drifted during the work (the reference run took 15.7 to 27.7 CPU seconds on different runs), so every cost in units is divided by reference runs made beside it.

### 10.1 Trim decode in the state machine

The sign-and-magnitude decode took 50 of the 111 transistors of the block (an inverter for the sign and a select cell of six transistors a group and side). They are static in almost every decision, yet every transient evaluated them at every time point. The decode now lives in the trim state machine as `rtl/trim_decode.v`, instantiated by `rtl/trim_search.v`, which drives TRIMP[3:0] and TRIMQ[3:0] beside its code. The enables follow the registered code through one gate, so a glitch where the sign and a magnitude bit change together lasts a gate delay and falls in the reset phase, while the reset switches hold P and Q at VSS. The block keeps one inverter a group and side for its switch to the node. The decision is compared below.

| | Decode in the block | Decode in the state machine |
|---|---|---|
| Transistors in the block | 111 | 77 |
| Trim pins | TRIM[4:0] | TRIMP[3:0], TRIMQ[3:0] |
| Logic rows of the layout | 8 select cells of 6 transistors and an inverter | 8 inverters |
| Nominal offset run at tt, bench of commit ccc9dc7 | 15.5 CPU s | 11.5 CPU s |
| Digital side | code register | code register and 8 two-input gates |

The CPU times are of `signoff sim ... offset --schematic --corner tt --samples 0` on working copies of the schematic and the 12 ns offset bench under `build/dev/`, run one after the other on this machine at commit ccc9dc7. The saving (26 %) applies to every transient of the comparator, after extraction too. The box loses 34 transistors of logic rows and gains three pins on its edge. The decode is tested through the search by the Icarus tests (`tests/rtl/`), which drive the comparator model from the enables and check every code for one side only, the signed sum and a swapped decode.

The design change also changes the order of the devices in the netlist, and the kit draws mismatch in that order, so the trim switches of each fixed-seed sample now carry other draws. The mismatch samples of the offset rows are therefore new draws of those devices, and their figures are compared as statistics in Section 10.5.

### 10.2 Self-timed bench clock

The co-simulated benches ran a 12 ns clock at every corner, 6 ns for a decision and 6 ns for reset. A decision near the trip point takes 1.5 ns to 3.5 ns from the clock edge to XA and XB apart (ss_cold slowest), and most of each period was simulated at the 50 ps step without anything happening. The clock of the offset and trim benches now comes from `benches/bench_clock.spice`. It rises at 2 ns, falls 0.1 ns after the NAND latch holds the decision that XA and XB have made (an inverter output low and OUT past half of VDD on the same side), and rises again 3.5 ns after it falls. A decision that has not settled 10 ns after the edge ends the phase anyway and sets a flag, and the bench then prints an error in place of its figures.

The reset phase was chosen on 8 mismatch samples a corner (56 runs), against the bench it replaced.

| Reset phase | Trip points one step away | Against |
|---|---|---|
| 3 ns (12 ns bench, 6 ns evaluation) | 12 of 56 | 6 ns |
| 4 ns (12 ns bench) | 3 of 56 | 6 ns |
| 4.5 ns and 5 ns (12 ns bench) | 1 of 56 | 6 ns |
| 20 ns (12 ns bench) | 3 of 56 | 6 ns |
| 3.5 ns (self-timed) | 3 of 56 | 4 ns |
| 3 ns (self-timed) | 7 of 56 | 4 ns |

No trip point moved by more than one step in any of these runs. The ones that move are samples whose trip point lies within a few microvolts of the edge of a step, and a 20 ns reset moves as many as a 4 ns one. A fixed evaluation phase of 3 ns kept every figure at tt and ff but lost the decisions at ss_cold, where 4 ns still moved one trip point, so a fixed period would have had to follow the corner. The self-timed phase follows each decision instead, after extraction too.

The clock is built from XSPICE gates and not in the co-simulated Verilog. A first version with Verilog delays, built by Verilator with its timing support, lost step with the analog solver when a time step was rejected after the model had moved on ("XSPICE time is behind vtime" in 3 of 56 offset runs and 2 of 7 trim runs), because a co-simulated model cannot take a step back. The gates of XSPICE can. `tests/benches/bench_clock.tcl` checks the edges against a written stand-in decision: the first rise, the fall 0.1 ns after the decision, the reset phase, a decision that clears late, a decision 20 ps inside and 20 ps past the 10 ns limit, none at all, and a garbled parameter.

### 10.3 Offset bench

The offset bench (`benches/offset.sp`, sequencer `benches/trip_search.v`) keeps the trim search of Section 6 between two successive approximations, with narrower windows.

| Search | Window | Step | Decisions | Before |
|---|---|---|---|---|
| Trip point at code zero | +-16 mV, then +-32 mV if it ends on an edge | 0.5 mV, then 0.25 mV | 6 | 9 over +-32 mV in 0.125 mV |
| Trim search | | | 5 | 5 and a start period |
| Trip point at the code found | -0.5 mV to 3.5 mV on the side of the offset, then +-8 mV | 0.25 mV | 4 | 7 over +-8 mV in 0.125 mV |

Each approximation is loaded on the same edge that ends the step before it, which saves the load period of each. The first window starts at time zero. The residual after a right search lies between zero and one step on the side of the original offset (Section 6), so the second window needs no more than one step. The step edges of both windows fall on the limits of the rows (the 1 mV of systematic_offset and the 3 mV of offset_trimmed), so coarser steps change no verdict, and a step of 0.5 mV adds about 0.14 mV rms to a sample, which moves a sigma of 4 mV by less than 0.003 mV. The untrimmed offset needs no finer step (Design Plan, Section 8). A sample now takes 15 decisions against 25. Each figure is printed as the middle of its step.

The bench of commit bacad80 (in the CI run of Section 10.8) was compared with the bench of commit ccc9dc7 on the same schematic, the old bench run on a working copy with the decode in its deck, for all 280 mismatch samples of the 7 corners. The trim code was the same in every sample. The untrimmed step of the new bench held the step of the old one in 276 samples and lay next to it in 4. The trimmed step held the old one in 274 and lay next to it in 6. No figure moved by more than the step of the old search.

### 10.4 Trim bench

The trim bench (`benches/trim.sp`, sequencer `benches/trim_steps.v`) keeps the codes, the 0.0625 mV step and the two searches of Section 7. Each approximation is loaded on the edge that ends the step before it. The trip point at code zero is searched over +-4 mV and not over the whole range. A negative code whose positive twin was measured is searched over +-1 mV around the mirror image of that twin about code zero (5 decisions), because the schematic is symmetric about P and Q. A window that ends on an edge is searched again beside that edge before the whole range, which saves 4 decisions on each miss of the LSB-doubled fault. The first search is released on the edge that ends the last trip point. The bench of commit bacad80 was compared with the bench of commit ccc9dc7 on the same schematic (7 corners, 16 trip points each). 27 of 112 trip points moved by one step of 0.0625 mV and none by more. The largest step was the same at every corner, the DNL moved by at most 0.003 LSB, and both searches ended on +7 and -8 at every corner.

### 10.5 Time step of the co-simulated benches

XSPICE lowers the truncation tolerance (trtol) from 7 to 1 in every deck that holds its bridges, so the offset and trim benches cut their analog steps at every edge more finely than the plain benches do. They now keep the default of 7 and step at most 60 ps, against 50 ps before. The candidates were run against the benches of commit d75ca2a on 8 mismatch samples a corner (56 offset runs) and on the trim bench at 7 corners, and their Newton iterations were counted on the nominal runs at tt, ss_cold and ff_hot.

| Setting | Offset runs one step away | Trip points one step away | Largest move | Iterations, offset and trim |
|---|---|---|---|---|
| trtol 7, 50 ps | 1 of 56 | 5 of 112 | one step | -9 % |
| trtol 7, 60 ps (chosen) | 2 of 56 | 7 of 112 | one step | -20 % |
| trtol 7, 70 ps | 4 of 56 | 13 of 112 | two steps (0.125 mV) | -29 % |
| trtol 7, 50 ps, 3 ns reset | 1 of 56 | 23 of 112 | one step | -15 % |

The 70 ps step moved a trip point by two steps and was not taken, as a 100 ps step had moved a trimmed offset by three in the study of Section 8.

### 10.6 Decision, current and kickback benches

The decision bench now ends each bisection transient at 9 ns (7 ns after the edge, against 4.3 ns for the slowest decision seen) and times its decisions with a 30 ns clock, 10 ns high and 20 ns low. The decision time depends on the length of the reset phase before it, not on that of the evaluation phase: a 20 ns period moved a decision by 0.020 ns at ss_hot, and 10 ns high with 20 ns low gave every trip point and every time of the 40 ns bench to 1e-5 ns. The current bench leaves its time points to the truncation error, at most 0.5 ns apart, with trtol=1 and reltol=1e-5. Its figure moved by at most 0.09 % at every corner, where a fixed 25 ps step moves it by 0.05 %.

The kickback bench was found unsettled at its 50 ps step. The rising-edge kick moved by 0.07 mV with a 25 ps step and by up to 0.28 mV with reltol=1e-5, so no cheaper setting could hold the figures of the old bench. It now runs with trtol=1, reltol=1e-5 and time points at most 1 ns apart, which lands within 0.06 mV of a run at a fixed 25 ps step with reltol=1e-5 at every corner. The rising-edge kick in mV of the three settings is given below (`signoff sim` of working copies of the deck at commit d75ca2a).

| Corner | 50 ps, before | 1 ns, reltol 1e-5, now | 25 ps, reltol 1e-5 |
|---|---|---|---|
| tt      | 2.155 | 2.086 | 2.118 |
| tt_cold | 2.277 | 2.504 | 2.561 |
| tt_hot  | 1.565 | 1.515 | 1.509 |
| ss_cold | 1.794 | 1.859 | 1.873 |
| ss_hot  | 1.294 | 1.269 | 1.272 |
| ff_cold | 3.272 | 3.162 | 3.158 |
| ff_hot  | 2.112 | 2.138 | 2.135 |

The falling-edge kick agreed within 0.02 mV in every setting. The worst kick stays at ff_cold, 3.16 mV against the 5 mV of the kickback row.

### 10.7 Figures after the change

The figures of `signoff run signoff/comparator.toml` at commit ccc9dc7 (before) and at commit bacad80 (after, in the CI run of Section 10.8) are given below, 40 samples a corner for the offset. The design change of Section 10.1 draws new mismatch for the trim switches, so the offset figures are compared as statistics of the samples. The systematic offset is the middle of a step of 0.5 mV now, against 0.125 mV before.

| Corner | Sigma (mV) | Worst untrimmed (mV) | Trimmed (mV) | Outside +-3 mV | Systematic (mV) |
|---|---|---|---|---|---|
| tt      | 4.63 / 4.60 | 10.81 / 11.25 | -3.81 to 3.31 / -3.38 to 3.62 | 4 / 5 | -0.062 / 0.25 |
| tt_cold | 4.33 / 4.32 | 10.81 / 11.25 | -3.06 to 2.81 / -3.38 to 2.88 | 1 / 1 | -0.062 / -0.25 |
| tt_hot  | 6.05 / 6.03 | 13.19 / 13.25 | -3.69 to 3.81 / -3.88 to 4.12 | 7 / 7 | -0.062 / 0.25 |
| ss_cold | 4.07 / 4.00 | 10.44 / 10.75 | -2.56 to 1.69 / -2.38 to 1.88 | 0 / 0 | -0.062 / 0.25 |
| ss_hot  | 4.71 / 4.67 | 10.81 / 10.75 | -3.56 to 2.81 / -3.38 to 3.88 | 4 / 3 | -0.062 / -0.25 |
| ff_cold | 4.76 / 4.75 | 11.06 / 11.25 | -3.69 to 3.69 / -3.62 to 3.38 | 7 / 5 | -0.062 / -0.25 |
| ff_hot  | 7.50 / 7.53 | 15.44 / 15.25 | -4.06 to 3.81 / -3.62 to 4.12 | 8 / 8 | -0.062 / 0.25 |

| Corner | Decision (ns) | Current (uA) | Kickback (mV) | Largest step (mV) | DNL (LSB) | Searches |
|---|---|---|---|---|---|---|
| tt      | 2.31 / 2.31 | 0.632 / 0.632 | 2.15 / 2.09 | 3.94 / 3.94 | 0.40 / 0.40 | 7, -8 / 7, -8 |
| tt_cold | 2.38 / 2.38 | 0.600 / 0.601 | 2.27 / 2.50 | 3.44 / 3.44 | 0.42 / 0.42 | 7, -8 / 7, -8 |
| tt_hot  | 2.39 / 2.39 | 0.778 / 0.770 | 1.56 / 1.51 | 4.19 / 4.19 | 0.37 / 0.37 | 7, -8 / 7, -8 |
| ss_cold | 3.89 / 3.89 | 0.571 / 0.572 | 1.79 / 1.86 | 2.62 / 2.62 | 0.43 / 0.43 | 7, -8 / 7, -8 |
| ss_hot  | 3.08 / 3.08 | 0.643 / 0.642 | 1.29 / 1.27 | 4.06 / 4.06 | 0.39 / 0.39 | 7, -8 / 7, -8 |
| ff_cold | 1.68 / 1.68 | 0.654 / 0.654 | 3.27 / 3.16 | 4.00 / 4.00 | 0.40 / 0.40 | 7, -8 / 7, -8 |
| ff_hot  | 1.97 / 1.97 | 1.122 / 1.070 | 2.11 / 2.14 | 4.06 / 4.06 | 0.35 / 0.35 | 7, -8 / 7, -8 |

The supply current at ff_hot fell by 0.05 uA and at tt_hot by 0.008 uA, which is the leakage of the decoder that left the block. The kickback moved as Section 10.6 gives. Every row holds or misses at schematic level as it did before. offset_trimmed still misses on the schematic (29 samples of 280 outside +-3 mV, against 31) and trim_step_max too (4.19 mV at tt_hot), both for the reason given in Section 9, and every other row holds at every corner. The faults are caught as before: inverted_sense by the Icarus tests, inverted_sense_search with a search error of 23 LSB at every corner, and lsb_doubled with a DNL of 1.29 LSB to 1.43 LSB. lsb_doubled_step still can catch nothing while the clean schematic misses trim_step_max.

### 10.8 Cost of the run

The reference unit is the CPU time (user and system) of `signoff sim signoff/comparator.toml offset --schematic --corner tt --samples 0` in a clone of commit c680794 after `make views`, run on one core with nothing else running. The whole run was timed on a clean clone of commit bacad80 with the project beside it, as a new user runs it (`/usr/bin/time taskset -c 0,1 bash .ci/run` with an empty HOME), and the reference was run three times before it and three times after it. The results are given below.

| Run | Wall time | CPU s | Reference (CPU s) | Units |
|---|---|---|---|---|
| Whole `.ci/run`, commit bacad80, 2 cores | 26 min 3 s | 2,707 | 18.2 to 22.7, median 21.15 | 128 (119 to 149) |

The run passed with 855 tests passed and 0 failed, and both configurations ended SIGNOFF OPEN with every open item on `signoff/pending`. At commit c680794 the same run cost about 485 units and at commit ccc9dc7 about 700 (Design Plan, Section 8).

The stages were then timed one after another on two more clones of commit bacad80, held to the same two cores, with six reference runs between them (21.1 s to 27.7 s, median 25.4 s). Each bench stage is `signoff sim signoff/comparator.toml BENCH --schematic` with the samples that the configuration runs (40 a corner for the offset, none for the others). The faults stage was run as `signoff run signoff/comparator.toml --only faults`, which first repeats the clean spec run on one core, so its figure is that run less the five bench stages. The split is given below in units of the median reference.

| Stage | Runs | Decisions a run | CPU s | Units | Share |
|---|---|---|---|---|---|
| `make views` | | | 66 | 2.6 | 2 % |
| Own tests (`tclsh tests/run.tcl`, with the guard-ring check) | | | 205 | 8.1 | 5 % |
| `signoff run signoff/primitives.toml` | | | 279 | 11.0 | 7 % |
| Offset bench | 287 | 15 | 1,735 | 68.3 | 45 % |
| Trim bench | 7 | | 288 | 11.3 | 7 % |
| Decision bench | 7 | | 181 | 7.1 | 5 % |
| Current bench | 7 | | 82 | 3.2 | 2 % |
| Kickback bench | 7 | | 35 | 1.4 | 1 % |
| Faults, four entries | 21 and a test | | 1,009 | 39.7 | 26 % |
| Sum | | | 3,879 | 152.7 | |

The sum of the stages (153 units, 140 to 184 over the six references) lies above the whole run (128 units, 119 to 149). The reference of this machine moved by 30 % within an hour, and the two ranges overlap, so the difference is read as the drift of the machine and not as a cost of the stages. Even the highest of these figures stays under 200 units. A decision of the offset bench now costs about 0.016 units (0.40 CPU s at a reference of 25.4 s), against about 0.040 units (0.43 CPU s at 10.8 s) in the split of Section 8 of the Design Plan. The extracted netlists, expected to cost 10 % to 30 % more a decision, and the comparator's DRC, LVS and extraction are left about 100 units below the 250 that two cores spend in 50 minutes.

The placed block of the layout guide adds its cells to the primitives' sign-off, its build to `make views` and their tests. The same 2-core run on a clean clone of commit d150908 took 35 min 1 s of wall time and 3,568 CPU s, passed with 1122 tests passed and 0 failed, and cost 183 units against six reference runs beside it (18.2 s to 22.3 s, median 19.5 s), or 160 to 196 units over their spread. That leaves about 55 units below 250 for the wiring, LVS and extraction of the block and for its extracted netlists.

## 11 Fixed count after the wiring estimate

The wiring of the placed block, estimated from its placement (the layout guide, Section 6), slowed the decision at ss_cold to 5.26 ns with four fixed units a node and the extracted array. The fixed count was lowered to one unit a node, which gives 4.78 ns and a largest step of 2.00 mV at ff_hot on the estimate. The schematic has none of the array's loss and none of the wiring, so without the fixed units its steps grow further past the trim rows. The figures of `signoff run signoff/comparator.toml -j 5` on the working tree that became the commit of this section (four fixed units before, one after) are given below, 40 samples a corner for the offset.

| Corner | Sigma (mV) | Worst untrimmed (mV) | Trimmed (mV) | Outside +-3 mV | Systematic (mV) |
|---|---|---|---|---|---|
| tt      | 4.60 / 4.78 | 11.25 / 11.25 | -3.38 to 3.62 / -3.38 to 3.12 | 5 / 3  | 0.25 / 0.25 |
| tt_cold | 4.32 / 4.32 | 11.25 / 11.25 | -3.38 to 2.88 / -3.62 to 4.88 | 1 / 7  | -0.25 / 0.25 |
| tt_hot  | 6.03 / 6.71 | 13.25 / 13.75 | -3.88 to 4.12 / -5.38 to 4.88 | 7 / 9  | 0.25 / 0.25 |
| ss_cold | 4.00 / 4.06 | 10.75 / 10.75 | -2.38 to 1.88 / -2.62 to 3.38 | 0 / 1  | 0.25 / 0.25 |
| ss_hot  | 4.67 / 4.99 | 10.75 / 11.75 | -3.38 to 3.88 / -4.12 to 3.38 | 3 / 4  | -0.25 / -0.25 |
| ff_cold | 4.75 / 4.85 | 11.25 / 11.25 | -3.62 to 3.38 / -3.88 to 3.12 | 5 / 5  | -0.25 / -0.25 |
| ff_hot  | 7.53 / 8.35 | 15.25 / 16.12 | -3.62 to 4.12 / -4.88 to 5.38 | 8 / 17 | 0.25 / 0.25 |

| Corner | Decision (ns) | Current (uA) | Kickback (mV) | Largest step (mV) | DNL (LSB) | Searches |
|---|---|---|---|---|---|---|
| tt      | 2.31 / 2.12 | 0.632 / 0.568 | 2.09 / 2.14 | 3.94 / 5.63 | 0.40 / 0.49 | 7, -8 / 7, -8 |
| tt_cold | 2.38 / 2.14 | 0.601 / 0.534 | 2.50 / 2.55 | 3.44 / 5.00 | 0.42 / 0.52 | 7, -8 / 7, -8 |
| tt_hot  | 2.39 / 2.27 | 0.770 / 0.713 | 1.51 / 2.00 | 4.19 / 5.63 | 0.37 / 0.43 | 7, -8 / 7, -8 |
| ss_cold | 3.89 / 3.39 | 0.572 / 0.504 | 1.86 / 1.88 | 2.62 / 3.81 | 0.43 / 0.52 | 7, -8 / 7, -8 |
| ss_hot  | 3.08 / 2.85 | 0.642 / 0.579 | 1.27 / 1.30 | 4.06 / 5.69 | 0.39 / 0.47 | 7, -8 / 7, -8 |
| ff_cold | 1.68 / 1.55 | 0.654 / 0.590 | 3.16 / 3.23 | 4.00 / 5.69 | 0.40 / 0.48 | 7, -8 / 7, -8 |
| ff_hot  | 1.97 / 1.89 | 1.070 / 1.022 | 2.14 / 2.61 | 4.06 / 5.31 | 0.35 / 0.41 | 7, -8 / 7, -8 |

On the schematic the offset sigma at ff_hot rose to 8.35 mV, because less capacitance on P and Q refers more of the latch's mismatch to the input, and it stays under the 10 mV of offset_sigma. The schematic now also misses trim_dnl at tt_cold and ss_cold (0.52 LSB), beside trim_step_max and offset_trimmed, and all three stand on `signoff/pending` as rows of the schematic. The LSB-doubled fault entry aimed at trim_dnl can therefore catch nothing until the trim rows are judged on the extracted array, and stands on `signoff/pending` with its twin aimed at trim_step_max. Every other row holds at every corner.

## 12 Open points

With the extracted trim array and the wiring estimated from the placement the decision time has 4.4 % margin at ss_cold and the largest trim step 20 % at ff_hot (Section 11). The fixed count will be derived again on the extracted block once it is wired. The offset sigma at ff_hot misses its design target by 0.82 mV (Section 5). The edges of CLKB exceed 2 ns at the hot corners (Section 4). The input pair cell now puts about 3 fF less wiring on each drain than the routing it replaced (the primitive guide, Section 8), so the extracted P and Q will be lighter than that routing would have made them, which helps the decision time and raises the trim step.
