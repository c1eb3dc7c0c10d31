.. ==========================================================================
.. design_review.rst
.. Failing cases of the comparator plan and their coverage
.. ==========================================================================

===================================
Clocked Comparator: Design Review
===================================

--------
1 Design
--------

The comparator cuts the limited 10.7 MHz IF of the UHF proximity-link receiver to one bit at 3.84 MHz, behind the 330 Ohm termination of the IF filter. It is a StrongARM latch with a PMOS input pair in IHP SG13G2 at 1.2 V. The integration nodes P and Q are reset to VSS while CLK is low, and an SR latch holds each decision for a full clock period. A Verilog state machine searches a 5-bit sign-and-magnitude trim code while the radio mutes the IF, and decodes it into eight group enables that switch MIM capacitance onto P or Q. The layout will be drawn from Magic Tcl primitives (matched pair, current mirror, MIM array and guard ring), which the limiting amplifier of the next release will reuse.

The plan of this design is *Clocked Comparator with Offset Trim, IHP SG13G2: Design Plan*, and every section number below refers to it. Findings R1 to R10 are those of *Design review of the comparator plan*, whose failing cases were worked out by hand calculation and small schematic-level ngspice probes, and their fixes are part of the plan. Cases S1 to S4 come from a second review of the plan, and the rule of each goes into the description of the part that it concerns. Findings L1, L3 and L4 come from the review of the layout plan in the same document. Findings P1 to P28 were found here while the primitives, the comparator schematic and its benches, and its layout were built and characterised. No limit was eased for any of them.

----------
2 Findings
----------

The findings, their severity, their fixes and the bench or row that will cover each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 27 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every ``tran`` starts the Verilator model from reset, so the code found by the search is lost before the next transient measures what is left. A sample at +8 mV with a 2 mV LSB then reads 8 mV after trim.
     - blocks offset_trimmed
     - Search and residual measurement share one transient. The trip-point searches are made by a co-simulated module that stays in the benches (Section 7.1).
     - The offset bench runs the trip-point search at code zero, the co-simulated trim search and the second trip-point search in one transient a sample (``benches/offset.sp`` with ``benches/trip_search.v``), at schematic level: every sample of the 7 corners ends within the offset_trimmed limit (``doc/sizing.md`` Section 6). The trim bench holds two trim searches against injected offsets and the trip points they are judged by in one transient a corner (``benches/trim.sp`` with ``benches/trim_steps.v``): row trim_search_error, 0 LSB at 7 corners (``doc/sizing.md`` Section 7)
   * - R2
     - The trim step scales with I/gm of the pair, which grows 2.1 times from ss -40 C to ff 125 C (1.75 mV to 3.66 mV for one capacitor). The 1.5 mV to 2.5 mV step window and the 30 mV range row could never pass together, and an LSB sized at tt leaves more than 3 mV after trim at the hot corners.
     - blocks offset_trimmed and the own trim rows
     - LSB sized at the hot corners, with the largest local step at or below 2.5 mV at every corner. The window and the fixed range rows are dropped (Section 3.3).
     - Trim bench at 7 corners, schematic level (``doc/sizing.md`` Section 4): largest local step 2.31 mV at ff_hot, at most 2.5 mV everywhere; 15 steps at ss_cold reach 16.7 mV against a worst untrimmed sample of 10.19 mV plus a 1.31 mV step. Rows trim_step_max and trim_dnl hold it at every corner, and offset_trimmed holds the residual after the co-simulated search, -2.06 mV to 2.31 mV over 280 samples (``doc/sizing.md`` Sections 6 and 7)
   * - R3
     - With a PMOS StrongARM both outputs sit at VSS during reset, which drives OUT and OUTB high through a NAND SR latch. The decision measurement then fails in one polarity and the state machine reads 1 every time. The latch also gives no OUT edge to time when the previous decision had the same sign.
     - blocks decision_time and offset_trimmed
     - NOR SR latch, or an inverter on each output ahead of a NAND latch. Every timed decision follows one of the opposite sign (Sections 3.1 and 7.1).
     - NAND latch behind an inverter on each of XA and XB. The decision bench times every decision after one of the opposite sign and checks that OUT holds through reset; hold_errors is 0 at 7 corners and 3 codes at schematic level (``doc/sizing.md`` Section 3)
   * - R4
     - The falling edge pulls P and Q from VDD to VSS while the pair still conducts. Reset switches on the raw clock kick back 10 mV to 13 mV at ff -40 C and ff 125 C, against 2.4 mV to 2.9 mV from the controlled tail edge.
     - blocks kickback
     - The controlled-edge buffer drives both edges, at 1 ns to 2 ns at every corner (Section 3.1).
     - CLKB from a slow last buffer stage drives the tail and all reset switches. The kickback bench prints each edge: at most 3.18 mV (rising edge, ff_cold) at schematic level. The edges are 1.1 ns to 2.7 ns, slower than 2 ns at the hot corners (``doc/sizing.md`` Section 4). Not built yet: the figure after extraction
   * - R5
     - A code applied on the rising edge reaches the switches 1 ns to 2 ns later, after the decision, so each decision reflects the previous code. From +9 mV with a 2 mV LSB the search stops at code 8 with -7 mV remaining.
     - blocks offset_trimmed
     - The state machine reads the decision and applies the next code on the falling edge, while P and Q are in reset (Section 3.4).
     - ``rtl/trim_search.v`` reads the decision and applies the next code on the falling edge. ``tests/rtl/run.tcl`` checks that no code changes while CLK is high, and a comparator model built with the code arriving 1 ns after the rising edge (a define in the test only) ends +9 mV at code 8 with -7 mV left, which the checks reject. In the offset and trim benches the co-simulated state machine changes the code on the falling edge of the transistor-level clock, and both searches of the trim bench end on the right code at 7 corners (``doc/sizing.md`` Section 7)
   * - R6
     - The kit adds a 2 nm length and a 4 nm width error to every device regardless of area. For a 4 um by 0.13 um PMOS pair this term alone is about 7 mV sigma at ff 125 C, and 200 seeds of the pair alone gave 11.35 mV at that corner.
     - blocks offset_sigma at ff_hot
     - At least four separately drawn fingers on each side. A 0.3 um pair also works but raised the kickback to 5.6 mV at ff -40 C. The offset is budgeted per corner (Sections 3.1 and 4).
     - Row pair_offset of ``signoff/primitives.toml`` (4.27 mV at ff_hot after the resizing of P1) and ``tests/benches/mismatch.tcl`` (sampled sigma within 25 % of a hand calculation with the threshold, mobility, length and width terms at tt and ff_hot). The comparator offset bench draws the same terms: 6.82 mV at ff_hot at schematic level, under the 10 mV limit and 0.82 mV over the 6 mV target, most of the rest from the small latch devices (``doc/sizing.md`` Section 5)
   * - R7
     - A single MIM unit as LSB needs nodes of about 68 fF once sized for the hot corners, which extrapolates to a 5.2 ns decision at ss -40 C before extraction.
     - blocks decision_time
     - Single-unit LSB dropped. The series-pair LSB on 30 fF to 36 fF nodes is kept (Section 3.3).
     - Series-pair LSB on nodes of 10 fixed units. Decision bench at schematic level: 4.64 ns at ss_cold, code -15, 7 % under the limit and over the 3.5 ns target (``doc/sizing.md`` Section 3). Not built yet: the figure after extraction
   * - R8
     - The CI budget took 6 s per mismatch run, but one schematic decision costs 0.5 s. At 33 decisions a run the 280 runs take 82 CPU minutes, the all-code trim bench 22 and faults aimed at the mismatch rows 44, more than 160 in all.
     - CI over 60 minutes on 2 cores
     - Budget set per decision (0.3 CPU s on the extracted netlist, 30 decisions a sample), trim bench on single-bit codes, faults aimed at the trim rows, capacitance-only extraction as fallback (Section 8).
     - CPU time of the primitives sign-off in the primitive guide (Section 13), and 0.43 CPU seconds a decision inside the co-simulated offset bench at schematic level, with 25 decisions a sample since the windows of commit 55e04de (``doc/sizing.md`` Section 8): over the 0.3 s of the budget, so the 287 runs take about 52 CPU minutes against 43, as ``signoff/pending`` says. The trim bench holds single-bit, carry and search codes in one transient (161 decisions, 8.5 CPU minutes for 7 corners), and its three faults aim at the trim rows, never at the offset rows. A whole CI run on a clean clone, held to two cores of this machine by taskset (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), took 59.9 minutes at commit aa78112 and 50.7 minutes (90.6 CPU minutes) at commit 8d2b56c, after the windows of the offset and trim benches; its faults check took 15.5 minutes. It was not run on a real 2-core machine
   * - R9
     - A systematic-offset row on the mean of 40 samples has a standard error near 1 mV, so a design with no asymmetry exceeds 1 mV with a probability of 0.29, and the seed fixes the outcome.
     - fails CI by chance
     - Systematic offset taken from the nominal extracted netlist without mismatch (Section 7.1).
     - Row systematic_offset on the nominal run without mismatch of the offset bench, -0.06 mV at every corner at schematic level (``doc/sizing.md`` Section 6)
   * - R10
     - An off trim switch leaks about 1.3 nA at ff 125 C, which moves its floating plate within one clock period. Off units are then partly on and the step depends on leakage.
     - blocks offset_trimmed at ff_hot
     - Off state defined by the design, and the step measured at ff 125 C (Section 3.3).
     - An unused trim plate is switched to its own node instead of floating, so leakage cannot move it during the decision. The trim bench at ff_hot with the 3.84 MHz clock checks the step with full leaky hold and reset phases (``doc/sizing.md`` Section 4)
   * - S1
     - The decision time is measured at code zero only. Magnitude 15 adds about 16.5 fF to one 36 fF node at ss -40 C, both nodes then charge about 23 % slower, and a design at 4.5 ns at code zero takes about 5.2 ns at code 15.
     - blocks decision_time
     - Decision bench at code zero and at magnitude 15 of both signs, each at its own trip point, with the slowest printed.
     - Decision bench at codes 0, +15 and -15, each at its own trip point: code 15 adds 0.38 ns at ss_cold (``doc/sizing.md`` Section 3)
   * - S2
     - One noisy decision per step. At ff 125 C with a 2.5 mV step and 0.4 mV noise sigma, the last bit flips with a probability of about 7 % when the right code leaves +0.6 mV, and the search ends at 3.1 mV. About 1 % of calibrations at that corner end outside +-3 mV, which the noiseless offset bench cannot show.
     - blocks offset_trimmed
     - Default of 15 decisions per step with a majority vote. The noiseless offset bench may set 1.
     - ``rtl/trim_search.v`` defaults to 15 decisions a step with a majority vote, and ``tests/rtl/run.tcl`` builds it with 1, 3 and 15 and checks the vote on a decision stream that flips. The noiseless offset and trim benches set 1. The noise of the decision itself is not simulated yet (stretch row input_noise)
   * - S3
     - The correction of a held code follows I/gm (about 1.7 times from -40 C to 125 C in weak inversion) while threshold mismatch does not. An offset of 15 mV trimmed at 125 C leaves about 6 mV at -40 C.
     - blocks offset_trimmed
     - Offset measured with a code held from another temperature. The datasheet states the temperature change after which the radio must mute the IF and search again.
     - Fails: a code searched at 27 C and held misses offset_trimmed's +-3 mV at -40 C and at 125 C. No bench holds a code across temperature, and the temperature change needing a new search is not given (signoff/pending)
   * - S4
     - Steps computed from single-bit weights are wrong at the carries, because each step scales with added capacitance over node capacitance and weights do not add. A perfect array with a 36 fF node, a 1.1 fF LSB and a 2.5 mV first step shows -0.54 LSB of DNL from 7 to 8, while 0.6 fF of wiring on bit 3 hides a true step of 3.2 mV.
     - blocks trim_step_max and trim_dnl
     - Codes 3 and 7 of each sign measured as well, and the steps 3 to 4 and 7 to 8 taken directly.
     - Trim bench measures codes 3, 4, 7 and 8 of both signs and takes the carry steps directly; they are the largest steps, 15 % to 18 % above the mean (``doc/sizing.md`` Section 4)
   * - P1
     - The input pair as the plan sizes it (four fingers of 1 um by 0.13 um a half) gives 7.05 mV of offset sigma at ff_hot (40 samples; 7.06 mV with 300), above the pair's 5.5 mV share of the 6 mV design target. The threshold roll-off of the PDK model at 0.13 um makes the length term 4.2 mV there, as large as the threshold term.
     - blocks offset_sigma at ff_hot
     - Eight fingers of 0.5 um by 0.15 um a half, 4.27 mV at ff_hot. The gate area grows by 15 %, which adds to the kickback.
     - Row pair_offset and ``tests/benches/mismatch.tcl``. With this pair the comparator kicks back at most 3.18 mV at schematic level (``doc/sizing.md`` Section 3)
   * - P2
     - The plan's smallest MIM unit, 1.14 um square, is 1.2996 um2, under the 1.30 um2 of rule MIM.f, so an array of such units fails the PDK's DRC deck.
     - blocks drc of the MIM cells
     - Units of 1.15 um. The array generator refuses smaller units and units off the 10 nm grid.
     - drc of mim_4x4 and mim_trim in ``signoff run signoff/primitives.toml``, and ``tests/generators/mim_parameters.tcl``
   * - P3
     - The trim array as drawn takes 1025 um2 (a dummy ring around 38 units, with 1.75 um kept between its Metal5 zone wiring and TopMetal1 for the 2 % ratio row), about two thirds of the 1500 um2 layout box. A tighter clearance saves area but raises the ratio error (944 um2 and 3.9 % at 1.0 um).
     - risk to layout_area
     - None yet. The array is to sit above the devices, as Section 4 plans, and the fixed count or the clearance can be changed in the cell script.
     - not built yet: layout_area in the comparator layout work
   * - P4
     - A NOR SR latch driven straight from XA and XB loads them according to the decision it holds. The trip point then depends on the previous decision, and at ss_cold the single-bit trim steps came out 1.2 mV on one side and 0 mV on the other.
     - blocks offset_trimmed and trim_dnl
     - An inverter on each of XA and XB ahead of a NAND latch, so that XA and XB see the same load whatever is held.
     - Trim bench at 7 corners: the weights of both signs agree within 0.07 mV (``doc/sizing.md`` Section 4)
   * - P5
     - Unused trim plates left floating in the decision and reset on the fast internal clock are pulled down from about 1 V while P and Q are still high. In a sizing variant with 1 um pair fingers that kicked back 6.5 mV at tt and 8.2 mV at ff_cold on the falling clock edge, and the floating plates made bit 1 weigh 2.3 LSB instead of 2.
     - blocks kickback and trim_step_max
     - An unused plate is switched to its own node, by an NMOS scaled with the weight of the group, and never floats.
     - Kickback bench at 7 corners: falling edge at most 1.63 mV (``doc/sizing.md`` Section 3)
   * - P6
     - The middle node of the series LSB has no DC path. At some inputs ngspice found no operating point (a singular matrix at that node), the transient gave no value, and a bisection read the missing decision as a low one and ended at a wrong trip point.
     - wrong figures from every comparator bench
     - ``rshunt=1e12`` in the [spice] options of ``signoff/comparator.toml`` (1 pA at 1 V). The offset and decision benches print no figure when the trip point lies at the end of their search.
     - ``tests/benches/comparator.tcl`` (search-range cases) and every comparator bench run
   * - P7
     - The decision time at schematic level leaves 7 % to the limit at ss_cold and code -15, where the 3.5 ns target was to leave 30 % for the wiring that extraction adds.
     - risk to decision_time after extraction
     - None yet. Extraction also adds wiring capacitance to P and Q, which lowers the trim step, so the fixed count of the trim array can then come down to win back speed.
     - not built yet: decision_time after extraction in the comparator layout work
   * - P8
     - ngspice 45 stops with a segmentation fault when a deck holds two d_cosim instances, even two of the same library. Separate vector ports of a d_cosim model also did not keep their declared order, so the bench read the trim code on the level pins.
     - blocks the co-simulated offset and trim benches
     - One library: the bench sequencer ``benches/trip_search.v`` instantiates the state machine of ``rtl/trim_search.v`` unchanged, and its outputs leave as one vector. The state machine alone is still built as ``build/cosim/trim_search.so``.
     - offset bench at 7 corners with 40 samples; ``tests/benches/comparator.tcl`` runs the same deck on a behavioural comparator
   * - P9
     - A trim search against an offset injected 10.5 mean steps from code zero ended one code short of the nearest code at tt and left 0.95 LSB, because the low codes step about 15 % above the mean and the injection fell 0.1 mV inside the step from -9 to -10. A residual in mean steps measures the integral nonlinearity, and a limit of 1 LSB on it fails a right search by chance.
     - wrong verdicts of trim_search_error
     - Injections half-way between the measured trip points of +7 and +8 and of -8 and -9, and the search error counted in codes from the step that holds the injection.
     - Row trim_search_error at 7 corners (0 LSB); ``tests/benches/trim_post.tcl`` (both orders, a search two codes short, an injection just inside each end of its step); the inverted-sense fault gives 23 LSB at ss_cold (``doc/sizing.md`` Section 7)
   * - P10
     - With the LSB doubled, the step from +7 to +8 is flat, so no measured step holds the first injection and the search cannot be judged. A post script that refused the whole run would leave trim_dnl and trim_step_max unmeasured too, and the fault aimed at them would not count as caught.
     - a planted fault not caught
     - The post script leaves out only the search error and still prints the steps; that row then fails unmeasured. Its note must not read as an error: signoff voids every figure of a run whose post script prints an error line, and in the 2-core CI run of commit aa78112 both LSB fault entries ended in error for that reason.
     - Faults lsb_doubled (trim_dnl, 1.58 LSB at ss_cold) and lsb_doubled_step (trim_step_max, 3.1 mV) in ``signoff/comparator.toml``; ``tests/benches/trim_post.tcl`` case flat_step
   * - P11
     - In the extracted pair cells the gate and drain buses of a half ran side by side on Metal3 and the gate risers beside the drain risers on Metal2. pair_pmos_input coupled each gate to its own drain by 3.66 fF of wiring, against 1.29 fF in its bare fingers at tt (2.0 fF against about 1.8 fF in its earlier four-finger size), and the larger cells by 5.1 fF. In the comparator this carries the swing of P and Q to the inputs and the 330 Ohm source as kickback; in the limiting amplifier it is Miller capacitance.
     - raises kickback, risk to the limiter's bandwidth
     - The source bus between every gate bus and drain bus, a riser on every gate pad, and with drains far each drain strip taken across the row in Metal3 to its bus on the far side. Layout spacings named in one rule table, and the pair drawn by named steps.
     - Rows pair_gd_wiring (pair_pmos_input 0.08 fF, at most 0.5) and pair_gd_wiring_worst (0.75 fF, at most 0.8) at 7 corners; ``tests/benches/gate_drain.tcl`` checks the bare fingers against a hand calculation (``doc/primitives.md`` Section 9)
   * - P12
     - With drains far, the outer half of a small interdigitated row (a at both ends) meets other surroundings than the inner one, and pair_nmos_min and pair_nmos_latch went to 1.29 % and 1.21 % of imbalance, over the 1 % of pair_balance. Six variants of the dummies and the drain layers, compared by the imbalance of the extracted wiring alone, left the worse of gate and drain between 1.5 % and 5.4 %, against 1.0 % to 1.1 % for the plan's routing.
     - blocks pair_balance
     - Drains near for pair_nmos_latch, pair_nmos_min and pair_pmos_long: the drain strips rise on their own side, with the source bus between the gate and drain buses. Their gate risers still run beside the drain risers next to them for about 0.7 um, which leaves 0.34 fF to 0.75 fF of wiring against 2.0 fF to 3.3 fF before. Not met for these three cells: the aim of no gate wiring beside its half's drain wiring.
     - Row pair_balance (0.85 % worst, nmos_min gate) and row pair_gd_wiring_worst; listed as a weakness in ``doc/primitives.md`` Section 9
   * - L1
     - An unused trim group's plate net is tied to its node, so every parasitic of that net loads the node while the group is off and leaves it when the group is on. On the extracted ``mim_trim`` of commit c680794, PS3 carried 9.4 fF to VSS and 1.1 fF to the substrate against 10.6 fF from plate to plate, and the step bench gave a transfer that falls by 7.0 fF from code 7 to code 8 (DNL -16.1 LSB), while the plate-to-plate row mim_ratio passed at 1.42 %.
     - blocks trim_dnl, trim_step_max and offset_trimmed after extraction
     - The array is laid out and judged on the on-minus-off capacitance of each group. The switched plates lie in one row between the ring and a VSS shield row, so each unit loses the same share to VSS, with the groups apart and no tracks. Own step bench ``benches/mim_steps.sp`` with rows mim_monotonic, mim_dnl and mim_pq (``doc/primitives.md`` Section 11).
     - Rows mim_monotonic (1), mim_dnl (-0.09 LSB), mim_pq (1e-14 fF) and mim_ratio (1.46 %) at 7 corners in ``signoff run signoff/primitives.toml`` at commit 280a185; the hand sum over the extracted capacitances in ``tests/benches/mim_steps.tcl``; the comparator's trim bench on the extracted array at 7 corners (``doc/sizing.md`` Section 9). On the extracted block of commit 4618855 the case returns through the routing: the plate net PS0 of the series LSB runs 19.9 um to its trim cell and carries about 3 fF, so the LSB weighs -1.44 mV at tt and rows trim_dnl (4.84 LSB at ff_hot) and trim_step_max (5.62 mV at ff_hot) are missed, on ``signoff/pending`` (``doc/layout.md`` Section 9)
   * - L4
     - An LSB sized at 1.2 mV at ss -40 C for an 18 mV range leaves the low codes 1.2 times the mean, a first step of 3.0 mV at ff 125 C, over the 2.5 mV of trim_step_max.
     - blocks trim_step_max
     - The trim is sized on the largest local step measured directly (steps 0 to 4 and 7 to 8 of both signs). On the extracted array the fixed count was derived again against that step at ff_hot and the decision time at ss_cold (P14).
     - Row trim_step_max of the trim bench with the extracted array in place, 1.88 mV at ff_hot and within its row at 7 corners (``doc/sizing.md`` Section 9). On the extracted block of commit 4618855 the row is missed at 3.75 mV to 5.62 mV (ff_hot) and gives no value at ss_cold, because the routed plate net of the LSB outweighs it (row L1); it stands on ``signoff/pending`` (``doc/layout.md`` Section 9)
   * - P13
     - With equal units the series LSB loses a larger share of its step than a whole unit, because its middle node floats and a whole plate carries half an LSB. Arrays that met mim_ratio (the LSB within 2 % of half a unit plate to plate) left the LSB step 13 % to 27 % short, and the comparator's trim DNL on them was 0.57 LSB to 0.81 LSB at every corner. Arrays whose LSB stepped right were 7 % to 10 % over half a unit plate to plate and failed mim_ratio.
     - blocks trim_dnl after extraction
     - The two LSB units are 1.15 um against 1.22 um for the others, and the switched row's loss to VSS is set to that of the LSB. Eight attempts with their figures are in ``doc/primitives.md`` Section 11.
     - Rows mim_ratio (P0 0.5069) and mim_dnl in ``signoff run signoff/primitives.toml``; trim_dnl of the trim bench on the extracted array at 7 corners (``doc/sizing.md`` Section 9)
   * - P14
     - The extracted array adds its wiring and the off-state loss of the switched plates to P and Q. With 10 fixed units the decision at ss -40 C took 5.35 ns to 5.51 ns on the extracted arrays tried, over the 5 ns of decision_time, and the trim range at ss -40 C fell to 8.4 mV to 9.4 mV on some, under the 10.2 mV of the worst untrimmed sample.
     - blocks decision_time and offset_trimmed after extraction
     - Fixed count 4 a node, derived on the extracted array against the decision time at ss_cold and the largest step at ff_hot. The schematic carries it, so its own figures at schematic level have no wiring behind them (``doc/sizing.md`` Section 9).
     - The decision, trim and offset benches on the extracted array at 7 corners (``doc/sizing.md`` Section 9)

   * - L3
     - The schematic-level CI run cost about 485 reference units held to two cores (108 minutes of wall time on the slower machine), and the extracted netlists of the layout add 10 % to 30 % a decision, its DRC, LVS and extraction and the rebuild of the fault copies. Every landing with the layout would have ended CI past 60 minutes.
     - CI over its time limit on every landing
     - The trim decode moved into the state machine's RTL (P15). The offset and trim benches run a self-timed clock with a 3.5 ns reset phase (P16), approximations chained without load periods, narrower windows and mirrored windows for the negative trim codes. The current and kickback benches are stepped by the truncation error (P17), and the decision bench runs shorter transients (``doc/sizing.md`` Section 10).
     - The CI run of a clean clone of commit bacad80 held to two cores with an empty HOME: 26 min 3 s of wall time and 2,707 CPU s, 128 reference units (119 to 149 over six reference runs beside it), 855 passed and 0 failed (``doc/sizing.md`` Section 10.8). With the wired block, its DRC, LVS, extraction, benches on the extracted netlist and the faults that rebuild it, a clean clone of commit f313eb8 on 8 cores took 30 min 24 s and 7,150 CPU s, about 314 reference units, over the 250 allowed: this case is open again (``doc/layout.md`` Section 12)
   * - P15
     - The sign-and-magnitude decoder was 50 of the 111 transistors of the block and static in almost every decision, yet it took about a quarter of every transient: the nominal offset run at tt took 15.5 CPU s with it and 11.5 CPU s without it.
     - blocks the CI cost, before and after extraction
     - The decode is ``rtl/trim_decode.v`` inside the trim state machine, which drives TRIMP[3:0] and TRIMQ[3:0]. The block takes the eight enables and keeps an inverter a group for the switch to the node: 77 transistors, three more pins, eight inverters in place of eight select cells and the sign inverter in the logic rows. This departs from the five trim pins of Section 3.2 of the plan.
     - The Icarus tests drive the comparator model from the enables and check every code for one side only, the signed sum and a swapped decode (``tests/rtl/``); the offset and trim benches at 7 corners (``doc/sizing.md`` Sections 10.1 and 10.7)
   * - P16
     - A bench clock written as Verilog delays and co-simulated by Verilator lost step with the analog solver after a rejected time step ("XSPICE time is behind vtime" in 3 of 56 offset runs and 2 of 7 trim runs), because the co-simulated model cannot take a step back. The figures of such a run are not to be trusted.
     - wrong figures with no error
     - The self-timed clock is built from XSPICE gates in ``benches/bench_clock.spice``, which take part in the solver's step control. The sequencers keep no delays.
     - ``tests/benches/bench_clock.tcl`` on written stand-in decisions, including one just inside and one just past the 10 ns limit; the stalled cases of ``tests/benches/comparator.tcl``
   * - P17
     - The kickback bench at a 50 ps step and the default tolerance read the kick of the rising edge up to 0.28 mV low (2.28 mV against 2.56 mV at tt_cold for a 25 ps step with reltol=1e-5).
     - understates kickback
     - reltol=1e-5, trtol=1 and time points at most 1 ns apart, within 0.06 mV of the 25 ps run at every corner and four times cheaper (``doc/sizing.md`` Section 10.6).
     - Row kickback at 7 corners: 3.16 mV at ff_cold, the worst
   * - P18
     - On the wiring estimated from the placement (5.5 fF on P and Q, 1.6 fF on XA and XB, 2.4 fF on CLKB) and the extracted trim array, the decision at ss_cold took 5.26 ns with four fixed units a node, over the 5 ns limit.
     - blocks decision_time after extraction
     - The fixed count was lowered to one unit a node: 4.78 ns at ss_cold and a largest step of 2.00 mV at ff_hot on the estimate (``doc/layout.md`` Section 6). On the schematic, which lacks the wiring, the trim rows miss further and trim_dnl misses too (``doc/sizing.md`` Section 11).
     - ``make estimate``: decision, kickback and trim benches at 7 corners on the variant with the wiring and the extracted array; the rows of the extracted block once it is wired
   * - P19
     - The trim array's point-symmetric plate nets bring P out at its top and Q at its centre, so P runs 11.4 um longer than Q in the placement. Left so, the 0.9 fF difference moved the nominal trip point by -1.75 mV to -2.75 mV at the 7 corners.
     - blocks systematic_offset
     - P and Q are to be routed to equal length. The estimate gives both the longer route, which holds the nominal trip point within 0.25 mV (``doc/layout.md`` Section 6).
     - Row systematic_offset on the nominal extracted netlist, once the block is wired
   * - P20
     - The logic rows and trim group cells carry their NWell across the middle of each cell, where gate poly and Metal1 cross the well edge, so no n+ ring can close round the well alone. 17 PMOS gates of the first placement lay in no n+ ring on VDD.
     - latch-up margin of the logic
     - Each logic row and each trim group cell gets an n+ ring on VDD round the whole cell, with the NWell under the ring and over the PMOS half only, so the NMOS stay in the substrate. The box grew from 1301 um2 to 1317 um2.
     - ``make check-rings``, entry rings_comparator: every gate in the outer p+ ring and every PMOS gate in an n+ ring
   * - P21
     - A dummy of the latch PMOS pair whose source and drain are one net, sharing a strip with the active finger, took the area of whichever strip Magic met first, which differed between the mirror images: 5.05 % source imbalance between P and Q.
     - systematic offset of the latch
     - Each dummy stands on a diffusion island of its own, tied wholly to the source beside it. The halves now match to under 1e-13 %, and the dummies add about 0.8 fF as drawn to each of P and Q. The pair_balance row now holds the source term of a pair with a source a half.
     - Row pair_balance at 7 corners (``signoff/primitives.toml``)
   * - P22
     - The wired comparator failed its own guard-ring check: every p+ ring on VSS carried the labels S and VSS, because the latch NMOS pair's port S, wired to VSS in the block, kept its label in the flattened GDS.
     - false failure of check-rings on the intact block
     - The guard-ring check reads the labels of the checked cell only, since a placed cell's port label names that cell's port. The outer ring is the block's guard ring; the check passes on the intact block and fails without the outer ring, because no p+ ring on VSS then holds every gate and the inner rings of the pair cells carry no label of the block. LVS is not relied on for the fault.
     - Case ring_sub_label of ``tests/checks/guard_ring.tcl``; ``make check-rings`` (rings_comparator passes); fault entry ring_removed_comparator in ``signoff/comparator.toml``, caught by the check (``doc/layout.md`` Section 11)
   * - P23
     - The LSB-doubled patch changed only the schematic, whose unit count the array's script then refused, so a fault entry that rebuilds the layout would have failed in the build rather than in the trim rows.
     - fault entries lsb_doubled and lsb_doubled_step not judged on the layout
     - The patch doubles the series units in the array's map as well, and both entries rebuild the views in the fault copy (``make -s views``). While the clean extracted block misses trim_dnl and trim_step_max, the entries can catch nothing and stand on ``signoff/pending``.
     - Fault entries lsb_doubled and lsb_doubled_step; the patched array and comparator were built once by hand in a copy (box 30.32 um by 45.30 um)
   * - P24
     - Two vias of one net placed by separate paths, or by one path that jogged between forced lines closer than the pitch, stood 0.18 um to 0.21 um apart: five V2.b markers in the kit's DRC. A Via1 landing on a 0.22 um terminal stuck 5 nm out of it and left a notch of 0.16 um to the terminal's own metal (M1.b).
     - DRC of the wired block
     - A via's cut is kept the cut space from every other cut of its own net too, a path remembers its last via, forced lines under 10 nm apart are one, and a Via1 landing stays inside a terminal that can hold it and sits on the middle of one that cannot.
     - Row drc of ``signoff run signoff/comparator.toml`` (passes); cases via_space, bar_just_near and wide_bar_near of ``tests/generators/route.tcl``
   * - P25
     - After extraction the decision at ss_cold does not settle within the bench's window (5.47 ns at ss_hot), and the kickback reaches 5.62 mV at ff_cold. P and Q carry 33.5 fF and 33.4 fF, about 20 fF more than the wiring estimate assumed, most of it inside the cells: the input pair's drain and gate buses to its tail bus (3.3 fF and 4.6 fF each) and the dummies of the latch PMOS pair, extracted with 3.38 um2 of diffusion on P and on Q.
     - misses decision_time and kickback
     - None in this step. The pair's bus order and the dummies' tie must be reworked, or the sizes set against the extracted cells; the wiring estimate must add the cells' own extracted wiring.
     - Rows decision_time and kickback on ``signoff/pending`` with their figures (``doc/layout.md`` Section 9)
   * - P26
     - After extraction the systematic offset is -5.25 mV to -9.25 mV at the 7 corners. P, XA and their wires couple more to T and CLKB than Q and XB do (P to T 4.60 fF against 3.41 fF, P to CLKB 1.94 fF against 1.03 fF), because the point-symmetric array lies over a mirror-symmetric core and the router cannot give every net its mirror image.
     - misses systematic_offset, eats trim range (offset_trimmed)
     - The matched nets take their partner's mirrored paths, and P and Q meet the pair's drain buses at their outer ends: the offset went from -8.75 mV to -14.75 mV down to -5.25 mV to -9.25 mV. Four variants were measured (``doc/layout.md`` Section 9). A layout whose two sides load P and Q alike is open.
     - Row systematic_offset on ``signoff/pending``; case mirror_partner of ``tests/generators/route.tcl``
   * - P27
     - The series LSB weighs -1.44 mV at tt after extraction: its plate net runs from the via point in the core to the group 0 cell 7 um away and loads P (Q) with about 3 fF while the group is off, more than the LSB's own 0.3 fF.
     - misses trim_dnl, trim_step_max, trim_search_error and offset_trimmed
     - None in this step. The group 0 cells must stand at their via points, or the LSB must move to where its cell can stand.
     - Rows trim_dnl, trim_step_max, trim_search_error and offset_trimmed on ``signoff/pending`` (``doc/layout.md`` Section 9)
   * - P28
     - The hand figure of a routed wire and the extraction were never compared, so a per-length table wrong by a factor of 2, or wires that the extraction missed, would have passed unseen.
     - trust in every wiring figure of the layout guide
     - ``tests/benches/wire_capacitance.tcl`` takes INP's block wiring (the block's extracted total less the input pair's gate bus alone) against the hand figure from the routed boxes and the process specification, within a factor of 1.5 either way.
     - Case inp_extracted: 1.877 fF extracted against 1.278 fF by hand (ratio 1.47) at commit 4618855; cases ratio_149, ratio_151, ratio_068 and ratio_066 at the bounds

------------
3 Work items
------------

The foundation, the mirror and MIM array work, the comparator schematic and the trim search are built. They contain the repository, the Makefile and CI, the matched-pair, current-mirror, MIM-array and guard-ring Magic Tcl generators, their cells signed off alone in signoff/primitives.toml, the guard-ring check, the primitive benches, the comparator schematic with its decision, offset, current, kickback and trim benches, the trim state machine with its Icarus tests, the co-simulated offset and trim benches, the two faults of the trim and the CI cost work with the trim decode in the state machine. The comparator is placed from its own cells, wired, and signed off whole on its extracted netlist, where it misses seven rows (P25 to P27). The held-code temperature study of S3 is not built. The work items are built in the following order.

======================  ========================================================================================
Work item               Contents
======================  ========================================================================================
foundation              repository, Makefile, CI, pair and guard-ring generators, pair balance bench
mirror and MIM array    mirror and MIM array generators, guard-ring check, pair mismatch bench
comparator schematic    schematic, sizing study over 7 corners, decision, current, kickback and offset benches
trim search             rtl/trim_search.v, Icarus tests, co-simulated offset and trim benches, faults
CI cost                 trim decode in the state machine, self-timed bench clock, cheaper benches, 2-core run
comparator placement    logic cells, latch PMOS pair, tail, placed block, wiring estimate
comparator layout       wiring, LVS, extraction and full signoff
hand-over               LEF, behavioural model, datasheet
======================  ========================================================================================
