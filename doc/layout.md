<!--
  layout.md: floorplan, wiring and extraction of the comparator
-->

# Clocked Comparator: Layout

## 1 Design

The comparator is placed and wired by one cell script, `mag/comparator.tcl`, from cells that are each signed off alone in `signoff/primitives.toml` (the primitive guide, Sections 7 and 14). `make views` builds it into `build/gds/comparator.gds` as a hierarchy of instances and prints its box. Every cell is read from its built GDS, with its box and port labels, so no size is typed twice. This document covers the placement, the rings, the ports, the box, the wiring estimated from the placement (which set the fixed trim capacitance before routing), the wiring itself and the block's figures after extraction.

The picture below is rendered from the GDS by `doc/render_layout.py` (`make picture`, KLayout under `$PYTHON_EXE`). It shows the wired block with the inputs at the bottom.

![Wired comparator](comparator_placement.png)

The transistors are placed about one vertical axis (x = 14.11 um). From the input edge upwards the axis holds the input pair, the tail switch, the latch PMOS pair, the latch NMOS pair, a logic row with the four reset switches, the inverters on XA and XB and the last clock buffer stage, and along the far edge a logic row with the first clock buffer stages and the NAND latch. The trim array lies over all of them on Metal5, MIM and TopMetal1, turned by 90 degrees so that the plate nets of P come out on the right and those of Q on the left. The eight trim group cells stand in two columns beside the core, each under the via point of its plate net where the core leaves room.

## 2 Instances

The instances and their places are given below, in um in the coordinates of the comparator. The orientation is that of KLayout (m90 is a mirror about the vertical axis). Each box is that of the instance without its own rings drawn by the comparator.

| Instance | Cell | Devices | Orientation | Lower left | Size |
|---|---|---|---|---|---|
| Xcaps | mim_trim | trim array | r270 | 0.00, 0.00 | 28.22 x 41.78 |
| Xpair | pair_pmos_input | input pair | r0 | 3.81, -2.36 | 20.60 x 8.13 |
| XT | tail_pmos | XT | r0 | 8.22, 6.17 | 11.78 x 6.55 |
| XPAB | pair_pmos_latch | XPA, XPB | m90 | 8.67, 13.12 | 10.89 x 7.11 |
| Xlatch | pair_nmos_min | latch NMOS | r0 | 7.11, 20.63 | 14.00 x 5.71 |
| Row 1 | logic_switch, logic_inv, logic_inv_long | XRQ, XRB, XIB, XC5/XC6, XIA, XRA, XRP | mirrored about the axis | 9.24, 27.59 | 9.74 x 4.46 |
| Row 2 | logic_nand2, logic_inv | XLB, XC1/XC2, XC3/XC4, XLA | mirrored about the axis | 10.74, 36.41 | 6.74 x 4.46 |
| XP0, XQ0 | trim_group_0 | group 0 | r0, m90 | 22.20, 13.95 and 2.65, 27.13 | 2.88 x 4.46 |
| XP1, XQ1 | trim_group_1 | group 1 | r0, m90 | 22.36, 7.31 and 3.12, 33.71 | 2.76 x 4.46 |
| XP2, XQ2 | trim_group_2 | group 2 | r0, m90 | 22.76, 20.59 and 2.72, 20.01 | 2.76 x 4.46 |
| XP3, XQ3 | trim_group_3 | group 3 | r0, m90 | 22.36, 35.50 and 3.12, 10.17 | 2.76 x 4.46 |

The array's via points are point-symmetric about its centre, not mirror images, so the trim group cells follow that pattern and P and Q are not placed as mirror images of each other (Section 6). Groups 1 to 3 of both sides hold their via point inside the cell. The cells of group 0 (the series LSB) stand 7.07 um (XP0) and 6.95 um (XQ0) from theirs, because those points fall inside the transistor core.

## 3 Layers and rings

Each layer is used as listed below.

| Layer | Use |
|---|---|
| Activ, GatPoly, Cont | devices, inside the cells |
| Metal1 | device straps, supply rails and ring metal |
| Metal2, Metal3 | cell buses and risers; block wiring, Metal2 up and down and Metal3 across only |
| Metal4 | VSS plane under the dummy and fixed units of the array, joined to their VSS plates by 46 Via4 kept 0.85 um from any MIM |
| Metal5, MIM, TopMetal1 | trim array |

The plane leaves out the switched plates and the middle node of each series LSB, so that it adds nothing to the off-state load of P and Q, and it leaves out the units over the input pair, so that none of the pair's buses runs under it. No block-level signal runs under a switched plate on Metal3 or Metal4 (Section 7).

The PMOS pair and tail cells bring their own n+ rings on VDD. Every logic row and every trim group cell gets an n+ ring on VDD from the comparator script (12 rings, a 0.3 um tap with one contact row), whose NWell covers the ring and the PMOS half of the cells only, so the NMOS stay in the substrate. One p+ ring on VSS, 0.4 um wide and 0.3 um outside the cells, surrounds the block and sets its box. The guard-ring check (`make check-rings`, entry rings_comparator) passes on the built block: the outer ring holds all 98 gates and the n+ rings hold every PMOS gate of their wells.

## 4 Ports

Every port is labelled on Metal2 at the box edge, where its wire will enter, as given below (x and y in um).

| Port | Edge | Position |
|---|---|---|
| INP, INN | bottom | x = 16.19 and 12.03, 2.08 um either side of the axis |
| VSS | bottom, and the outer ring | x = 14.11 |
| CLK | top | x = 13.60, over the input of the first clock inverter |
| OUT, OUTB | top | x = 16.51 and 11.71 |
| VDD | top, and every n+ ring | x = 18.11 |
| TRIMP[3:0] | right | y = 37.73, 22.82, 9.54, 16.18 |
| TRIMQ[3:0] | left | y = 12.40, 22.24, 35.94, 29.36 |

The input pins are set so that Manhattan routes from the ends of the two gate buses on one side would be equally long (12.54 um). The router does not keep to that (Section 7): INN leaves its gate bus straight down to its pin, and INP, whose bus lies 4.16 um higher, runs 16.9 um against 5.6 um.

## 5 Box and area

The box with the outer ring is 29.08 um by 45.30 um, 1317.3 um2, under the 1500 um2 of the layout_area row and over the 1000 um2 design target. The array alone is 28.22 um by 41.78 um (1179 um2), larger than the 33.3 um by 30.8 um of the plan, so the transistors fit under it except for the lower part of the input pair, which stands 2.36 um below it, and the rings. The areas of the parts are given below, each cell without the rings that the comparator adds.

| Part | Area (um2) |
|---|---|
| Trim array | 1179.0 |
| Input pair | 167.5 |
| Latch NMOS pair | 79.9 |
| Latch PMOS pair | 77.4 |
| Tail | 77.2 |
| Logic rows 1 and 2 | 73.5 |
| Trim group cells (8) | 99.4 |

The figures are those of `make views` at the commit of this document, read from the build log (`comparator: box ...`) and from the GDS.

## 6 Wiring estimate

Before the block is wired, the wiring of P, Q, XA, XB, CLKB, CLKI, INP and INN is estimated from the placement. The comparator script writes the terminal points of these nets to `build/comparator/terminals.txt`, and `benches/wiring_estimate.tcl` takes a rectilinear minimum spanning tree over each net's terminals, across on Metal2 and up on Metal3 (the clocks on Metal2 both ways, because no signal may cross under a switched plate on Metal3), with a via landing for each terminal off those layers. The nets of a matched pair (P and Q, XA and XB, INP and INN) are routed to equal length, so both carry the larger figure of the pair. The estimate is added as one capacitor a net to VSS in a variant of the schematic under `build/estimate/`, and `make estimate` runs the decision, kickback and trim benches and the nominal offset run on it at all 7 corners, with the trim array as extracted by the primitives' sign-off in place of its schematic. The signed-off schematic is never changed by it.

The capacitance of a minimum-width line over the substrate is derived from the area capacitances and layer thicknesses of the SG13G2 Process Specification (Sections 2.16 and 2.17), with a fringe term of a line over a plane, because the specification gives no per-length figure. The table was compared once with Magic's extraction of a 20 um line of each layer over bare substrate, given below.

| Layer | Width (um) | Line (aF/um) | Table, 20 um (fF) | Magic, 20 um (fF) |
|---|---|---|---|---|
| Metal1 | 0.16 | 94.91 | 1.898 | 1.708 |
| Metal2 | 0.20 | 79.97 | 1.599 | 1.479 |
| Metal3 | 0.20 | 71.69 | 1.434 | 1.315 |

The table lies 8 % to 11 % above Magic, on the safe side for an estimate, and the Metal2 and Metal3 comparison runs in `tests/benches/wiring_estimate.tcl`. The spanning tree overstates a route by up to 1.5 times against a Steiner route, and only the capacitance to VSS is estimated, with no coupling between nets and no resistance. The estimate of the placement is given below.

| Net | Terminals | Length (um) | Placement (fF) | Routed (fF) |
|---|---|---|---|---|
| P | 8 | 72.87 | 5.53 | 5.53 |
| Q | 8 | 61.51 | 4.63 | 5.53 |
| XA, XB | 6 | 21.69 | 1.62 | 1.62 |
| INP | 2 | 12.54 | 0.95 | 0.98 |
| INN | 2 | 12.54 | 0.98 | 0.98 |
| CLKB | 6 | 29.63 | 2.37 | 2.37 |
| CLKI | 2 | 10.29 | 0.82 | 0.82 |

P runs 11.4 um longer than Q, because the array brings P out at its top and Q at its centre, and the P reset switch shares the logic row. Left unmatched, that difference moved the nominal trip point by -1.75 mV to -2.75 mV at the 7 corners (the offset bench on the variant without matching), past the 1 mV of systematic_offset. The routing of the next step must therefore add the difference to Q, as the matched estimate assumes.

With the four fixed units a node of Section 9 of the sizing study, the estimate missed the decision time at ss_cold: 5.33 ns on a first placement and 5.26 ns on the final one, against 4.74 ns for the array alone and the 5 ns limit. The fixed count was therefore lowered. Single decision runs at ss_cold and trim runs at three corners on copies of the extracted array with fixed units turned into dummies gave 5.04 ns, 4.89 ns and 4.70 ns for 2, 1 and 0 units, and a largest step of 1.88 mV, 2.00 mV and 2.13 mV at ff_hot. One fixed unit a node leaves margin on both, and the array's script refuses none. The schematic now carries `m=1` for the fixed units, and the array was built and extracted again with it. The figures of the estimate with one fixed unit and the matched routing are given below. They were made on the working tree that became the commit of this document, by the steps of `make estimate` run by hand: `signoff extract signoff/primitives.toml mim_trim` for the array, `tclsh benches/wiring_estimate.tcl` on the terminals of `make views` and that netlist, and `signoff sim ... BENCH --schematic --samples 0` for each bench.

| Corner | Decision (ns) | Kickback (mV) | Mean step (mV) | Largest step (mV) | DNL (LSB) | Range (mV) | Systematic (mV) |
|---|---|---|---|---|---|---|---|
| tt      | 2.72 | 2.00 | 1.40 | 1.75 | 0.26 | 20.9 | 0.25 |
| tt_cold | 2.86 | 2.42 | 1.20 | 1.50 | 0.25 | 17.9 | 0.25 |
| tt_hot  | 2.72 | 1.43 | 1.55 | 1.94 | 0.26 | 23.1 | 0.25 |
| ss_cold | 4.78 | 1.80 | 0.91 | 1.19 | 0.31 | 13.6 | 0.25 |
| ss_hot  | 3.58 | 1.20 | 1.45 | 1.88 | 0.29 | 21.8 | -0.25 |
| ff_cold | 1.97 | 3.05 | 1.42 | 1.81 | 0.28 | 21.3 | -0.25 |
| ff_hot  | 2.20 | 1.62 | 1.54 | 2.00 | 0.30 | 23.0 | 0.25 |

Both trim searches end on the right code at every corner. Every row that these benches measure holds on the estimate: the decision time keeps 4.4 % at ss_cold, the kickback 39 % at ff_cold and the largest step 20 % at ff_hot. The offset bench on the same variant with 40 mismatch samples at the corners of the largest sigma, of the smallest step and of the worst trimmed sample of the schematic (`signoff sim ... offset --schematic --samples 40 --corner ff_hot,tt_hot,ss_cold`) gave the figures below.

| Corner | Sigma (mV) | Worst untrimmed (mV) | Trimmed (mV) |
|---|---|---|---|
| tt_hot  | 5.49 | 12.75 | -1.63 to 1.88 |
| ss_cold | 4.06 | 10.75 | -0.88 to 0.88 |
| ff_hot  | 6.78 | 15.25 | -1.63 to 1.63 |

The offset sigma stays under the 10 mV of its row and every sample ends inside the 3 mV of offset_trimmed, while the sigma at ff_hot misses the 6 mV design target by 0.78 mV, as it did with the array alone (6.67 mV, the sizing study, Section 9). The design target of 3.5 ns for the decision at ss_cold (Design Plan, Section 4) is not met on the schematic either, and cannot be met by sizing alone without the kickback row (Design Plan, Section 4).

The decision time moves about 0.16 ns for each fixed unit a node at ss_cold, and about 0.07 ns for each fF on P and Q, so the routed P and Q must stay within about 3 fF of this estimate.

## 7 Wiring

The wiring is drawn by a grid router in `mag/lib/route.tcl`, which the comparator script runs over the placed cells. Metal2 runs only up and down and Metal3 only across, on tracks 0.42 um apart about the axis, with a line through the middle of every small terminal and of every gap between a cell's Metal2 risers that a wire can pass (175 columns by 155 rows). Every wire, via landing and Metal1 landing is kept its space from every shape of another net as it is laid (the wide-metal space next to shapes wider than 0.39 um), two vias of one net keep the cut space, and gaps under the metal space between two shapes of one net are filled. A Via1 landing on a cell's Metal1 stays inside the terminal where it fits and sits on its middle where it does not. One landing of each Metal1 terminal is held for its net before any net is routed, other nets pay to pass beside a small terminal, and a net that is closed in is routed again after the nets that close it are taken up (none was at the commit of this section). `tests/generators/route.tcl` holds 14 cases of the router.

The nets are routed in the order XA, XB, P, Q, INP, INN, T, CLKB, CLKI, CLKN, XAN, XBN, OUT, OUTB, CLK, the plate nets, the trim inputs, VSS and VDD. XB, Q, INN, XBN and OUTB first take the mirror image of each path of their partner wherever it is free, and the partner holds the mirror image of its own paths while it is routed. P and Q meet the input pair's drain buses at their outer ends only. No signal but P, Q and the plate nets runs on Metal3 within 0.3 um of a switched unit.

Three kinds of stack come down from the plate layers, drawn by the script. P and Q leave the array at the outer via sites of its middle row (x = 18.41 um and 9.81 um, y = 20.89 um), mirror images of each other, through Via4 and Via3 to a Metal3 landing. Each plate net leaves its plate at the outer side through a Metal5 tab to a Via4 0.82 um from the nearest MIM (rule MIM.i), off the row of its trim cell's ports. VSS comes up from the outer ring to the Metal4 plane at each side column of the array clear of the trim pins.

The routed lengths of the matched nets, as the sum of the drawn boxes (landings included), are given below.

| Net | Metal2 (um) | Metal3 (um) | Net | Metal2 (um) | Metal3 (um) |
|---|---|---|---|---|---|
| P | 52.0 | 27.3 | Q | 84.3 | 28.8 |
| XA | 24.9 | 8.5 | XB | 25.5 | 6.0 |
| INP | 7.7 | 9.2 | INN | 3.6 | 2.0 |

Routing takes about 60 s of CPU time in Magic's Tcl on this machine, most of the comparator's build.

## 8 Sign-off of the block

`signoff/comparator.toml` lists the comparator's GDS, so `signoff run signoff/comparator.toml` runs drc, lvs and pex on it and every bench on the extracted netlist at the 7 corners, with 40 fixed-seed samples for the offset rows. The kit's KLayout deck finds nothing in the block, netgen matches it to `spice/comparator.spice` (XPA, XPB and the ten tail fingers of XT merge into the schematic's devices, the dummies drop out), and Magic's extraction gives 212.0 fF of wiring capacitance in the netlist. Signoff measures the box at 1317.3 um2 (layout_area, limit 1500 um2). Magic's own DRC reports only its MIM spacing rules inside the array (12 MIM.c/MIM.d and 248 MIM.e markers), which the kit's deck passes.

## 9 Post-layout figures

The figures below are those of `signoff run signoff/comparator.toml -j 6` on the working tree that became commit 4618855 (schematic figures from Section 11 of the sizing study, one fixed unit a node). Each cell holds the schematic figure, then the extracted one. A dash marks a run that gave no value.

| Corner | Decision (ns) | Kickback (mV) | Systematic (mV) | Current (uA) | Largest step (mV) | DNL (LSB) | Search error (LSB) |
|---|---|---|---|---|---|---|---|
| tt      | 2.12 / 4.23 | 2.14 / 3.88 | 0.25 / -8.75 | 0.568 / 1.028 | 5.63 / 4.44 | 0.49 / 4.00 | 0 / 0 |
| tt_cold | 2.14 / 4.66 | 2.55 / 4.49 | 0.25 / -7.75 | 0.534 / 0.989 | 5.00 / 3.75 | 0.52 / 3.92 | 0 / 0 |
| tt_hot  | 2.27 / 3.92 | 2.00 / 2.92 | 0.25 / -7.75 | 0.713 / 1.210 | 5.63 / 5.31 | 0.43 / 4.25 | 0 / 2 |
| ss_cold | 3.39 / - | 1.88 / 3.44 | 0.25 / -5.75 | 0.504 / 1.010 | 3.81 / - | 0.52 / - | 0 / - |
| ss_hot  | 2.85 / 5.47 | 1.30 / 2.50 | -0.25 / -5.25 | 0.579 / 1.057 | 5.69 / 2.06 | 0.47 / 2.75 | 0 / - |
| ff_cold | 1.55 / 3.00 | 3.23 / 5.62 | -0.25 / -9.25 | 0.590 / 1.041 | 5.69 / 4.81 | 0.48 / 4.27 | 0 / 0 |
| ff_hot  | 1.89 / 3.04 | 2.61 / 3.11 | 0.25 / -7.25 | 1.022 / 1.573 | 5.31 / 5.62 | 0.41 / 4.84 | 0 / 0 |

The offset rows with 40 samples a corner are given below in the same way.

| Corner | Sigma (mV) | Trimmed (mV) | Outside +-3 mV |
|---|---|---|---|
| tt      | 4.78 / 4.44 | -3.38 to 3.12 / -3.12 to 2.12 | 3 / 2 |
| tt_cold | 4.32 / 4.43 | -3.62 to 4.88 / -2.88 to 2.12 | 7 / 0 |
| tt_hot  | 6.71 / 4.69 | -5.38 to 4.88 / -3.62 to 5.12 | 9 / 8 |
| ss_cold | 4.06 / 4.54 | -2.62 to 3.38 / -4.38 to 2.12 | 1 / 2 (one sample gives no value) |
| ss_hot  | 4.99 / 3.63 | -4.12 to 3.38 / -3.88 to 0.88 | 4 / 2 |
| ff_cold | 4.85 / 4.41 | -3.88 to 3.12 / -3.38 to 1.88 | 5 / 2 |
| ff_hot  | 8.35 / 5.78 | -4.88 to 5.38 / -4.38 to 3.38 | 17 / 15 |

After extraction the block meets supply_current, layout_area and offset_sigma (at the 279 samples that give a value), and misses decision_time, kickback, systematic_offset, offset_trimmed, trim_step_max, trim_dnl and trim_search_error. Each stands on `signoff/pending` with its figure and corner.

The total capacitance of the matched nets in the extracted netlist, summed over every capacitor on the net, is given below with the largest parts.

| Net | Total (fF) | To VSS | To VDD | To T | To CLKB | To the other node of the pair |
|---|---|---|---|---|---|---|
| P | 33.51 | 13.08 | 5.07 | 4.60 | 1.94 | XA 0.98, XB 1.00 |
| Q | 33.37 | 13.36 | 4.25 | 3.41 | 1.03 | XB 2.56, XA 2.70 |
| XA | 15.80 | 7.13 | 0.89 | - | 1.20 | P 0.98, Q 2.70 |
| XB | 15.10 | 7.56 | 0.73 | - | 0.35 | Q 2.56, P 1.00 |
| INP | 8.56 | 1.44 | 1.85 | 4.75 | 0.01 | INN 0.15 |
| INN | 7.11 | 0.81 | 1.37 | 4.57 | 0.00 | INP 0.15 |

Most of each total lies inside the cells, not in the block wiring. The input pair alone, extracted by `signoff extract`, carries 6.68 fF on its gate bus GA, 4.55 fF of it to the tail bus, and 3.33 fF from each drain bus to the tail bus. The block wiring of INP is 1.88 fF (Section 10). The dummies of the latch PMOS pair, tied to P and Q, are extracted with 3.38 um2 of source diffusion each (1.14 um2 in the cell alone), which Magic takes from the whole node. No device capacitance of the nodes was computed here.

The extra capacitance explains three of the misses. The decision slows from 3.39 ns to no decision within the bench's window at ss_cold, because P and Q carry about 20 fF more than the estimate of Section 6 assumed (5.5 fF of block wiring on the extracted array). The kickback rises from 3.23 mV to 5.62 mV at ff_cold with the 4.6 fF from each gate bus to the tail bus, which the estimate left out because the pair cell's own wiring was not extracted then. The trim steps fail because the series LSB now weighs -1.44 mV at tt: its plate net PS0 (QS0) runs from the via point in the core to the group 0 cell 7 um away and carries about 3 fF, which loads the node while the group is off and leaves it when the group is on, more than the LSB's own 0.3 fF (the mechanism of finding L1 of the design review). The systematic offset of -5.25 mV to -9.25 mV comes from the unequal coupling in the table: P and XA couple more to T and CLKB than Q and XB do, and Q couples more to XA and XB. The array is point symmetric and the core mirror symmetric, so the plates, the plate nets and the P and Q stacks load the two sides differently, and the router cannot give every net its mirror image.

Four routing variants were measured on the way, each by `signoff sim signoff/comparator.toml offset --samples 0` on a working tree before commit 4618855. Without mirrored paths the systematic offset was -8.75 mV to -14.75 mV over the 7 corners, and with mirrored paths for XB, Q, INN, XBN and OUTB -5.25 mV to -10.25 mV. Over tt, ff_cold and ss_cold, keep-outs mirrored about the axis gave -8.75 mV to -13.75 mV, and with CLKB and T also taking the mirror image of each of their own paths -10.25 mV to -16.13 mV (CLKB and T routed first) and -12.25 mV to -20.13 mV (in the order above). The variant above, with the mirrored paths and P and Q meeting the pair's drain buses at their outer ends, gave -5.75 mV to -9.25 mV over those three corners and was kept.

## 10 Wiring capacitance against a hand figure

`tests/benches/wire_capacitance.tcl` compares the block wiring of INP once with a hand figure. INP is the routed net with a single cell terminal, the input pair's gate bus, so its block wiring is the comparator's extracted total on INP less the pair cell's extracted total on GA (both from `signoff extract`). The hand figure (`benches/wire_capacitance.tcl`) takes every routed box of the net as a line of its long side at the per-length capacitance that the wiring estimate derives from the SG13G2 Process Specification, Sections 2.16 and 2.17 (79.97 aF/um on Metal2 and 71.69 aF/um on Metal3, area and fringe to substrate). At the commit of this section the extraction gives 8.556 fF less 6.679 fF, 1.877 fF, and the hand figure 1.278 fF over 7.72 um of Metal2 and 9.23 um of Metal3. The ratio of 1.47 lies inside the 1.5 that the test allows either way, which is tight enough to show a factor of 2 or a wire left out. The hand figure has no coupling to neighbouring nets, which the extraction holds, so it lies low.

## 11 Faults on the laid-out block

The LSB-doubled patch now doubles the series units in the array's map as well as in the schematic, because the array's script refuses a schematic whose unit count its map does not hold. Its two entries rebuild the views in the fault copy (`make -s views`: the array, the comparator with its routing and the views that depend on them) and judge the trim rows on the extracted netlist. While the clean extracted block misses trim_dnl and trim_step_max, they can catch nothing, and both stand on `signoff/pending`. The guard-ring fault `tests/faults/ring_removed_comparator.patch` drops the outer p+ ring from the comparator's script; its entry rebuilds the views and runs `make -s check-rings`, which fails on the comparator because its inner rings carry no VSS label of the block and no p+ ring on VSS holds every gate. The guard-ring check reads the labels of the checked cell only, since a placed cell's port label (the latch pair's S, wired to VSS) names the cell's port, not the block's net. LVS is not relied on for this fault. Each fault entry that rebuilds the views costs about one minute of CPU time for the comparator's routing, more with the cells that the patch touches.

## 12 CI time

A clean clone of commit f313eb8 with `../shared` beside it, run with an empty HOME (`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`) on this machine's 8 cores, ended with exit 0 and `1151 passed, 0 failed`, both configurations SIGNOFF OPEN with every open item on `signoff/pending`. It took 30 min 24 s of wall time and 7,150 s of CPU time (7,047 s user, 103 s system). The comparator's spec stage took 548 s and its fault stage 688 s of wall time. Three reference runs on one core beside it (`signoff sim signoff/comparator.toml offset --schematic --corner tt --samples 0` on the clone of commit c680794, the reference of the sizing study, Section 10.8) took 23.96 s, 22.79 s and 21.32 s, so the run cost about 314 reference units (298 to 335), against 183 units before the layout. That is over the 250 units that a whole run may cost, and at two cores the CPU time alone is about 60 minutes. The layout added the benches on the extracted netlist, which run slower than on the schematic, and three fault entries that rebuild the views and run the trim bench at 7 corners on the extracted netlist, although while the clean block misses their rows they can catch nothing. The run was not timed on two cores.

## 13 Open points

The list below gives what stands open after this step.

- Seven rows of the specification are missed after extraction (Section 9), with their figures on `signoff/pending`. The decision time and the kickback need the cells' own parasitics cut or the sizes set against them (the tail and gate buses of the input pair, the dummies tied to P and Q), the trim needs the group 0 cells at their via points or a plate net with far less wire, and the systematic offset needs a layout whose sides load P and Q alike.
- The offset sigma meets its row on 279 of 280 samples; one sample at ss_cold gives no value because its decision is too slow.
- The dummies of pair_pmos_latch are tied wholly to P and Q. Magic extracts 3.38 um2 of source diffusion on each, more than the cell alone (1.14 um2). Tying them to VDD would take that off.
- The group 0 trim cells stand about 7 um from their via points, and their plate nets are the longest plate wires (19.9 um for PS0, 13.8 um for QS0).
- The whole CI run costs about 314 reference units, over the 250 allowed (Section 12).
