<!--
  layout.md: floorplan of the comparator as placed
-->

# Clocked Comparator: Floorplan and Wiring Estimate

## 1 Design

The comparator is placed by one cell script, `mag/comparator.tcl`, from cells that are each signed off alone in `signoff/primitives.toml` (the primitive guide, Sections 7 and 14). `make views` builds it into `build/gds/comparator.gds` as a hierarchy of instances and prints its box. Every cell is read from its built GDS, with its box and port labels, so no size is typed twice. The block is placed but not yet wired: this document covers the placement, the rings, the ports, the box and the wiring estimated from the placement, which set the fixed trim capacitance before routing.

The picture below is rendered from the GDS by `doc/render_layout.py` (`make picture`, KLayout under `$PYTHON_EXE`). It shows the block with the inputs at the bottom.

![Placed comparator](comparator_placement.png)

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
| Metal2, Metal3 | cell buses and block-level signals |
| Metal4 | VSS plane under the dummy and fixed units of the array, joined to their VSS plates by 46 Via4 kept 0.85 um from any MIM |
| Metal5, MIM, TopMetal1 | trim array |

The plane leaves out the switched plates and the middle node of each series LSB, so that it adds nothing to the off-state load of P and Q. No block-level signal may later run under a switched plate on Metal3 or Metal4.

The PMOS pair and tail cells bring their own n+ rings on VDD. Every logic row and every trim group cell gets an n+ ring on VDD from the comparator script (12 rings, a 0.3 um tap with one contact row), whose NWell covers the ring and the PMOS half of the cells only, so the NMOS stay in the substrate. One p+ ring on VSS, 0.4 um wide and 0.3 um outside the cells, surrounds the block and sets its box. The guard-ring check (`make check-rings`, entry rings_comparator) passes on the built block: the outer ring holds all 98 gates and the n+ rings hold every PMOS gate of their wells.

## 4 Ports

Every port is labelled on Metal2 at the box edge, where its wire will enter, as given below (x and y in um).

| Port | Edge | Position |
|---|---|---|
| INP, INN | bottom | x = 16.19 and 12.03, 2.08 um either side of the axis |
| VSS | bottom, and the outer ring | x = 14.11 |
| CLK | top | x = 13.40 |
| OUT, OUTB | top | x = 16.51 and 11.71 |
| VDD | top, and every n+ ring | x = 18.11 |
| TRIMP[3:0] | right | y = 37.73, 22.82, 9.54, 16.18 |
| TRIMQ[3:0] | left | y = 12.40, 22.24, 35.94, 29.36 |

The input pins are set so that the routes from each pin to its gate bus of the input pair are equally long (12.54 um), although the two gate buses lie at different heights.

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

## 7 Not yet done

The block is placed, not wired. The list below gives what stands open.

- No block-level wire is drawn. VDD does not yet join the NWells of the cells, so the kit's DRC (`run_drc.py` on the placed cell) reports 9 NW.b1 markers between neighbouring wells of different, still unjoined nets, and nothing else. Magic's own DRC reports its MIM spacing rules inside the array, which the kit's deck passes.
- LVS and extraction of the block, and the move of `signoff/comparator.toml` to the extracted netlists, follow with the wiring.
- The comparator's schematic keeps XPA, XPB and XT as devices of its own, while the layout draws them as the cells pair_pmos_latch and tail_pmos. Their sizes are read from the cells' own schematics, and netgen merges the ten fingers of the tail.
- The dummies of pair_pmos_latch are tied wholly to P and Q, each on an island of its own, which adds about 0.8 fF as drawn (1.6 fF as Magic extracts it) to each node. Tying them to VDD would take that off.
- P is 11.4 um longer than Q in the placement (Section 6).
- The group 0 trim cells stand about 7 um from their via points.
