<!--
  primitives.md: guide to the layout primitives and their cells
-->

# Layout Primitives: Matched Pair, Current Mirror, MIM Array and Guard Ring

## 1 Design

The primitives are Magic Tcl procedures in `mag/lib/` that draw into the current edit cell and return the metal of every terminal, so that a caller can route to it. Devices are drawn by the PDK's Magic generators for sg13_lv_nmos, sg13_lv_pmos and cap_cmim, one finger or one unit at a time, and the primitives place, connect and surround them. A cell script in `mag/` reads the device sizes and nets from the cell's schematic in `spice/`, draws the primitive with its guard rings, labels every port on metal in the top cell, flattens the drawing and writes `build/gds/CELL.gds`. Each cell is signed off alone by `signoff run signoff/primitives.toml`, which runs the PDK's KLayout DRC deck, LVS through Magic and netgen, capacitance extraction and the benches of Sections 8 to 12. The guard-ring check of Section 6 runs on every cell that carries a ring.

## 2 Matched pair

`reach::pair` draws two matched halves, a and b, with a common source or a source for each half. It takes the parameters below as name and value pairs.

| Parameter | Values                          | Meaning |
|-----------|---------------------------------|---------|
| type      | nmos, pmos                      | sg13_lv_nmos or sg13_lv_pmos |
| width     | 0.3 to 20 um, 5 nm grid         | width of one finger |
| length    | 0.13 to 10 um, 5 nm grid        | gate length |
| fingers   | 1 to 32                         | fingers of each half in a row; even for interdigitated |
| pattern   | interdigitated, commoncentroid, mirrored | one ABBA row, two rows (a then b, and b then a), or one finger a half mirrored about the vertical axis |
| dummies   | 1 to 4                          | shorted dummy fingers at each end of every row |
| drains    | far, near                       | drain wiring across the row, or on the side of its own gates |
| sources   | common, split                   | one source net s, or sa and sb of the halves; split needs the mirrored pattern |
| origin    | x y in um                       | gate centre of the first finger |

An interdigitated row repeats a, b, b, a in units of two fingers when the count per half is a multiple of four (a a b b b b a a), and in single fingers otherwise. The common-centroid pattern places a row of a followed by b above a row of b followed by a, so both halves share the centroid in x and in y.

Fingers share diffusion. A drain region is only ever shared by two fingers of the same half, so a run of fingers with an odd count ends on its drain at a diffusion break, and a single-finger interdigitation gives every finger its own drain at an island edge, for both halves alike. The dummies sit on source diffusion at both ends of each row, with the gate tied to the source in Metal1, so that LVS drops them as shorted devices. A dummy takes its gate contact on the side away from the gate contacts of its active neighbour, which keeps its metal away from that half. Each finger of the pair is its own device after extraction, so the length and width errors of the mismatch model average over the fingers.

The source and drain strips use two contact columns, which widens the finger pitch to the gate length plus 0.72 um and leaves room for a riser on every gate and every strip. Half a has its gate contacts above the row and half b below, and every gate pad rises in Metal2 to the gate bus of its half on Metal3. The source strips rise in Metal2 to a source bus on each side, and the source bus always lies between a gate bus and a drain bus, so no gate bus runs beside a drain bus. The drains are wired in one of two ways. With drains far, each drain strip takes a stacked Via1 and Via2 and a Metal3 riser across the row to the drain bus of its half on the far side, nearest the row, and the gate bus of the near half is outermost. The gate risers of a half then never run beside the drain wiring of that half, and the Metal3 riser passes the other half's gate pads two layers up. With drains near, each drain strip rises in Metal2 on the side of its own gates to the outermost bus, and the gate bus is nearest the row; a gate riser still runs beside the drain risers next to it from its pad to the gate bus, about 0.7 um. Far is the default and serves pair_pmos_input, pair_pmos_odd and pair_nmos_centroid. Near serves the small interdigitated pairs pair_nmos_latch, pair_nmos_min and pair_pmos_long, where far unbalances the halves (Section 9). Every bus spans the full width of the row, so both halves see the same buses. The two rows of a common-centroid pair lie one bus pitch apart, and Metal4 straps at the left (a) and right (b) ends join the buses of the two rows. The procedure returns a dictionary with the outline and, for each of ga, gb, da, db and s (sa and sb with split sources), a list of shapes {layer x1 y1 x2 y2} in um.

The mirrored pattern draws one finger of each half, a left and b right of the cell's vertical axis, and every shape of half b is the mirror image of one of half a. Each half has its drain strip towards the axis, at a diffusion break, and its source strip outside, so the dummies at the row ends stand beside the sources. Both halves take their gate contacts above the row. Every bus level but a common source bus holds a Metal3 bus of half a left of the axis and one of half b right of it, 0.31 um apart, and with drains far the drain buses lie below the row between the row and the lower source buses. With split sources each dummy is tied wholly to the source net of its neighbour (gate, both strips and its risers to the source buses), on a diffusion island of its own. A dummy that shares a source strip with its active finger has its source and drain on one node, and Magic then gives it the area of whichever strip it meets first, which differs between the two mirror images. That left the extracted source areas of the halves 0.16 um2 apart and the source capacitance 5 % apart, although the drawing was exactly mirrored. Split sources on the other patterns are refused, because their buses span the row, and so is a mirrored pair with more than one finger a half. A pair cell is drawn with split sources when its schematic puts XMA* and XMB* on different source nets.

The spacings of the MOS generators come from one table in `mag/lib/common.tcl`, which gives each its value in nm and the layout rule that sets it, and `reach::rule` reads it. `reach::pair` is made of named steps that the comparator layout can call in its own order: `reach::pair_levels` (bus levels), `reach::pair_place` (row placement), `reach::pair_gates` (gate pads and risers), `reach::pair_strips` (strip risers), `reach::pair_buses` and `reach::pair_straps`, with `reach::riser`, `reach::stack` and `reach::row_well`, which the mirror shares.

Parameters are checked before anything is drawn. A width under the PDK minimum of 0.15 um, a length under 0.13 um, an odd finger count in the interdigitated pattern, a drains value other than far or near, a sources value other than common or split, an unknown parameter name and a value off the 5 nm grid each stop the procedure with an error that names the parameter. Widths from 0.15 um to 0.3 um are legal in the PDK but are refused here too, because the PDK generator draws such a finger with a dogbone contact that breaks rule Gat.d at two contact columns.

## 3 Current mirror

`reach::mirror` draws a diode-connected reference and an output of N times its current from equal unit fingers in one row. It takes the parameters below.

| Parameter | Values                   | Meaning |
|-----------|--------------------------|---------|
| type      | nmos, pmos               | sg13_lv_nmos or sg13_lv_pmos |
| width     | 0.3 to 20 um, 5 nm grid  | width of one unit finger |
| length    | 0.13 to 10 um, 5 nm grid | gate length |
| ratio     | 1 to 8                   | output units for each reference unit |
| units     | 1 to 4                   | reference units; even where the ratio is odd |
| dummies   | 1 to 4                   | shorted dummy fingers at each row end |
| origin    | x y in um                | gate centre of the first finger |

The reference units sit at evenly spaced places of the row, rounded away from its middle, so that the row reads the same from both ends and both devices share the centroid (O O R O O for 1:4 with one reference unit, R O O R for 1:1 with two). An odd ratio with an odd number of reference units has no such row and is refused. The diffusion breaks are placed symmetrically about the middle as well, because a break on one side only moved the two centroids 425 nm apart. Every active gate takes its contact above the row and rises to the IN bus, which also takes the reference drains. The output drains drop to the OUT bus below, at the same riser length. The source bus runs on both sides, and where the source is the bulk net, via stacks tie both source buses to the bulk ring. Dummies have gate, source and drain tied. The procedure returns the outline and the shapes of in, out and s.

`reach::build_mirror` reads the units from the cell's schematic (XR* for the reference, XO* for the output, one device a unit), checks that the reference is diode-connected and that all units are equal, and draws the rings of Section 5.

## 4 Unit MIM array

`reach::mim_array` draws a rows by columns array of cap_cmim units from the PDK's Magic generator, all of one size unless a group is given a smaller one, with a ring of dummy units around it, and connects each unit to the nets that a small map assigns to it. It takes the parameters below.

| Parameter | Values                       | Meaning |
|-----------|------------------------------|---------|
| unit      | 1.15 to 30 um, 10 nm grid    | side of one square unit |
| rows, columns | 1 to 16                  | active sites, without the dummy ring |
| map       | rows of site tokens          | the group of each site, top row first, `-` for a dummy; `<` or `>` names the side of its stub; `=net` a via site, `:net` a shield site, `.` an empty site |
| groups    | name and {top bottom}        | the top-plate and bottom-plate net of each group |
| dummy     | net name                     | both plates of every dummy unit, normally VSS |
| spines    | top net and side             | where the TopMetal1 spine of each top net runs (top or bottom zone) |
| zones     | bottom net and zone          | the zone in which a bottom net leaves, where it is not implied |
| buses     | inside, outside              | bottom-net wires inside or outside the spine |
| clearance | 0 to 10 um                   | space between the Metal5 wires of the zones and TopMetal1 |
| sheets    | bottom nets                  | bottom nets whose plates join their neighbours by short Metal5 bridges, with no stub or track |
| bars      | groups and `=net` sites      | sites whose top plates also join their next neighbour of the same top net along a row |
| sizes     | group and unit               | a smaller unit for a group whose bottom net is a sheet |
| origin    | x y in um                    | lower left of the array |

The top plates run on TopMetal1 down each column and are joined by a spine in the zone above or below the array. Each bottom plate takes one Metal5 stub of the same shape to a track beside its column, and the tracks meet in nested Metal5 wires in the zones, so every unit of a group sees the same wiring. The two plates of a series pair meet plate to plate. The dummy ring closes on both metals, tied together by TopVia1. The site pitch is 3.44 um by 2.59 um, widened to 3.28 um between rows where a column's top net changes. A map that the routing cannot draw is refused with the reason (more than two bottom nets on one track, bottom nets that cross in a zone, a top net left in pieces, a dummy that cannot reach the ring).

Three kinds of site hold no unit. A via site (`=net`) holds a TopMetal1 pad and a Metal5 pad of its net joined by TopVia1, and takes a net from one plate layer to the other. A shield site (`:net`) holds only a Metal5 plate of a sheet net. An empty site (`.`) holds nothing, and sheet bridges cross it to the next site of their net. Top plates of one net join down a column across sites that hold no top plate. A sheet net or a net with a via site must end in one piece over both metals, and a map that leaves it in pieces is refused. With no stub in the map the columns close up to 3.28 um, the plate and TopMetal1 spaces, and two rows need the TopMetal1 space of 3.28 um only where both hold top plates of different nets in one column; elsewhere they lie 2.59 um apart.

The smallest unit is 1.15 um, not the 1.14 um of rule MIM.a. A 1.14 um square is 1.2996 um2, under the 1.30 um2 of rule MIM.f, which both the KLayout deck and Magic's rules apply, and a unit centred on a site must lie on a 10 nm grid to keep its plate edges on the 5 nm grid. The PDK generator insets the Vmim cut 0.2 um inside the MIM, which leaves a unit under 1.54 um with no cut, so the array sets that inset to zero; the GDS cut border still keeps every cut 0.36 um inside the MIM edge (MIM.d).

The generator is a sequence of named steps (`reach::mim_site_map`, `reach::mim_pitch`, `reach::mim_runs` and so on to `reach::mim_result`), each taking and returning one state table. When it was split into these steps at commit 96ac3aa, mim_4x4 and mim_trim were rebuilt and compared with the GDS of commit c680794 in KLayout, layer by layer, as sorted lists of flattened polygons and as an XOR, and both were identical shape for shape.

`reach::build_mim` takes the map and the group table from the cell script, and the units and ports from the schematic, which must hold exactly the units drawn, counted per pair of top and bottom net. The dummy units are left out of the schematics, because LVS drops a device whose terminals share one net, so the ring can change without touching the schematic.

## 5 Guard ring

`reach::guard_ring` draws a closed tap ring just outside an inner box. It takes the parameters below.

| Parameter | Values            | Meaning |
|-----------|-------------------|---------|
| type      | ptap, ntap        | p+ substrate tap, or n+ well tap with its NWell |
| inner     | x1 y1 x2 y2 in um | box that the ring surrounds |
| width     | 0.3 to 5 um       | width of the tap diffusion |
| rows      | 1 or 2            | contact rows along every side |

The ring carries contacts along every side and continuous Metal1 over its whole width. An ntap ring fills its outline with NWell, 0.31 um beyond the tap. A PMOS pair is surrounded by an ntap ring on its bulk net, 0.3 um outside the pair, inside a ptap ring on VSS 0.4 um outside that NWell. An NMOS pair has a single ptap ring on VSS 0.3 um outside it. The mirror cells are ringed in the same way. The procedure returns the outline and the four Metal1 sides.

## 6 Guard-ring check

`checks/guard_ring.py` is a KLayout Python script, run as `$PYTHON_EXE checks/guard_ring.py GDS CELL --ground NET --supply NET`, with either option or both. It reads the layer numbers from the PDK's KLayout layer properties and takes p+ taps, n+ taps and gates as the PDK's LVS deck does (an n+ tap is Activ without pSD inside NWell, because Magic writes no nSD layer). The net of a ring is found by extraction from Cont up to TopMetal2 and the labels on the metal text layers. Only the labels of the checked cell itself count: in a block such as the comparator, a placed cell's port label names that cell's port (the latch pair's S, which the block wires to VSS), not the block's net.

With `--ground NET` the cell passes only if one closed p+ tap ring on NET encloses every gate of the cell. With `--supply NET` every NWell that holds a PMOS gate must be enclosed by a closed n+ tap ring on NET that encloses every PMOS gate of that well, and a cell without PMOS must still hold one closed n+ ring on NET. Tap sides that meet only at a corner point count as open. A ring that carries no label, or any label besides NET, is on the wrong net. The script prints one line for each problem with its place in um and a last line that ends in `pass` or `fail (N problems)`, and it exits 0 only on a pass. A missing file, a GDS that is cut or garbled, a cell that is not in the file, an unknown option and any exception end it with exit code 2 and a message.

`make check-rings` runs it on every cell that carries a ring, with VSS as the ground net and, for PMOS cells and the lone n+ ring, VDD as the supply net. For the two lone ring cells this check stands in for LVS, which signoff refuses on a schematic with no device; their LVS items stay on `signoff/pending` as 'tool:' rows.

Its tests (`tests/checks/guard_ring.tcl`) draw small cells with Magic scripts in `tests/cases/` at test time, from the same ring and device generators, and run the check on each. The cases are an intact ring, a gap of one grid step (5 nm) across the tap, a device one grid step outside the ring, the ring labelled VDD, a PMOS in its well inside both rings, a well ring with a gap, and a missing file, a GDS cut in half, a GDS without its last record, a text file and an absent cell name. Further cases found by probing are a device on the inner edge of the ring and one touching its outer edge, two ring sides that meet at a corner point, poly across the ring, a ring with no label or with two, a label on Metal2 through a via and on a floating Metal2, two rings around two device groups (in both orders), a well ring on the wrong net or on one side only, and a ring whose metal also carries the port label of a placed subcell. The corner case passed at first, because KLayout joined the two sides into one closed ring, and the check was changed to keep such sides apart.

A GDS whose bytes are changed inside a shape but whose records stay well formed is judged on the shapes that it then holds, so such damage is not found. The planted fault `tests/faults/ring_removed.patch` removes the substrate ring from the NMOS pair cells, and the `[[fault]]` entry of `signoff/primitives.toml` shows `make check-rings` failing on it. `tests/faults/ring_removed_comparator.patch` drops the comparator's outer ring, and its entry in `signoff/comparator.toml` shows the check failing on the built block (the layout guide, Section 11).

## 7 Cells

The cells below are signed off alone. Sizes come from the schematics, and the areas are those of `signoff run signoff/primitives.toml` at commit 54bc979, except that of mim_trim, which is from the same command at commit 280a185, and those of pair_pmos_latch and tail_pmos, which are from the same command on the working tree of commit a9eb210 with these two cells added.

| Cell               | Type | Finger or unit (um) | Fingers or units          | Pattern          | Dummies | Area (um2) |
|--------------------|------|---------------------|---------------------------|------------------|---------|------------|
| pair_pmos_input    | pmos | 0.5 x 0.15          | 8 a half                  | interdigitated   | 1       | 167.5      |
| pair_nmos_latch    | nmos | 0.3 x 0.13          | 4 a half                  | interdigitated   | 1       | 60.5       |
| pair_nmos_min      | nmos | 0.3 x 0.13          | 2 a half                  | interdigitated   | 4       | 79.9       |
| pair_pmos_odd      | pmos | 0.5 x 0.13          | 6 a half (3 a row)        | commoncentroid   | 1       | 178.2      |
| pair_nmos_centroid | nmos | 1.0 x 0.5           | 4 a half (2 a row)        | commoncentroid   | 2       | 159.3      |
| pair_pmos_long     | pmos | 0.5 x 1.0           | 4 a half                  | interdigitated   | 2       | 208.0      |
| pair_pmos_latch    | pmos | 0.5 x 0.13          | 1 a half, sources split   | mirrored         | 1       | 77.4       |
| tail_pmos          | pmos | 1.6 x 0.13          | 10                        | one row          |         | 77.2       |
| mirror_nmos_1x1    | nmos | 0.6 x 4             | 2 reference, 2 output     | R O O R          | 1       | 160.3      |
| mirror_nmos_1x4    | nmos | 0.6 x 4             | 1 reference, 4 output     | O O R O O        | 1       | 183.8      |
| mirror_pmos_1x1    | pmos | 4 x 4               | 2 reference, 2 output     | R O O R          | 1       | 370.9      |
| mirror_pmos_1x4    | pmos | 4 x 4               | 1 reference, 4 output     | O O R O O        | 1       | 421.0      |
| mim_4x4            | mim  | 1.15 x 1.15         | 16 in groups of 1, 1, 2, 4, 8 | common centroid | ring | 394.6 |
| mim_trim           | mim  | 1.22 x 1.22, LSB 1.15 x 1.15 | 26 (13 a node)   | P and Q point-mirrored | ring | 1179.0 |
| guard_ring_ptap    | ring | 4 x 4 inner box     |                           |                  |         | 23.6       |
| guard_ring_ntap    | ring | 4 x 4 inner box     |                           |                  |         | 29.4       |
| logic_inv          | logic | 0.3 / 0.6 x 0.13   | 1 NMOS, 1 PMOS            | row cell         |         | 6.38       |
| logic_inv_long     | logic | 0.3 / 0.9 x 1.5    | 1 NMOS, 1 PMOS            | row cell         |         | 12.49      |
| logic_nand2        | logic | 0.6 x 0.13         | 2 NMOS, 2 PMOS            | row cell         |         | 8.65       |
| logic_switch       | logic | 0.3 x 0.13         | 1 NMOS                    | row cell         |         | 4.55       |
| trim_group_0       | logic | 0.15 to 0.3 x 0.13 | 3 NMOS, 1 PMOS            | row cell         |         | 12.82      |
| trim_group_1 to 3  | logic | 0.3 to 1.2 x 0.13  | 3 NMOS, 1 PMOS            | row cell         |         | 12.29      |

pair_pmos_input is the comparator's input pair, in its NWell with the n+ ring inside the p+ ring. It was 4 um by 0.13 um a side in four fingers until its mismatch was measured (Section 12). pair_nmos_min, the smallest finger this generator draws, is the cross-coupled NMOS pair of the comparator's latch (0.6 um a side), and pair_nmos_latch is the 1.2 um pair first planned for it. The other three pairs cover an odd finger count in a row, both patterns, both types and a bias-grade length.

pair_pmos_latch is the latch PMOS pair of the comparator, XPA and XPB, one finger of 0.5 um by 0.13 um a half in the mirrored pattern with drains far and split sources, inside the same two rings as the other PMOS pairs. Its ports are GA, GB, DA, DB, SA, SB, VDD and VSS, and in the comparator SA is P and SB is Q. The cell is 10.89 um by 7.11 um. Each dummy stands wholly on the source net beside it, so P and Q each carry one dummy finger, its Metal1 tie and two source risers. The dummy device alone loads its node with 1.64 fF at tt with the node at VDD, the junction's largest value, as the extracted netlist gives it. Of that, 0.86 fF comes from Magic's double count of the area of a device whose source and drain are one node, and the areas as drawn give 0.78 fF. The whole source capacitance of a half is given in Section 8. Dummies on VDD would take this load off P and Q, at the cost of a tie from each dummy to the n+ ring.

tail_pmos is the tail switch XT of the comparator, 16 um by 0.13 um, drawn as ten fingers of 1.6 um in one row with a source strip at both ends. The cell is 11.78 um by 6.55 um, short and wide for its place under the input pair. Every gate rises to the CLKB bus above the row, every drain strip drops to the T bus below it, and the source buses on both sides are tied to the n+ ring on VDD at both ends. It carries no p+ ring, because the comparator's outer ring encloses it, so `make check-rings` checks it with the supply net only. The schematic gives XT as the comparator's schematic does (w=16u, ng=1, m=1). LVS merges the ten parallel fingers into one device of 16 um, so the comparator's schematic needs no change for the layout to match. The finger count is set in `mag/tail_pmos.tcl` and must be even and divide the width on the 5 nm grid.

The mirrors bias the limiting amplifier of the next release, at 2 uA a unit, so the 1:4 cells give 8 uA, one limiter stage's tail. The lengths of 4 um keep the output conductance down, and the widths hold the saturation voltage of the output at ss and -40 C to 0.21 V (NMOS) and 0.18 V (PMOS), under the 0.3 V low end of the range of Section 10. Ports are IN, OUT and VSS, and VDD for the PMOS cells.

mim_4x4 is a 4-bit binary array with a dummy LSB. Its groups C0 and C1 (one unit each), C2 (2), C3 (4) and C4 (8) share the top plate TOP, each group's bottom plate is its own port, and C2, C3 and C4 share the centroid of the array. mim_trim holds the trim capacitors of the comparator's integration nodes P and Q as Section 3.3 of the Clocked Comparator with Offset Trim, IHP SG13G2: Design Plan plans them. Each node has a fixed group of 4 units to VSS, binary groups of 1, 2 and 4 units to the switch nodes PS1 to PS3 (QS1 to QS3), and an LSB of two smaller units in series from P to PS0 (Q to QS0). The layout of Q is the point mirror of that of P, and the array is laid out for the on-minus-off capacitance of each group (Section 11). The switch nodes PS0 to PS3 are bottom plates on Metal5. Those of PS1 to PS3 lie in the row along the ring, between the ring and a row of VSS shield plates, and the groups are kept apart by empty sites. Their top plates are P on TopMetal1 and reach the fixed units and via sites of the next row across the shields. The two units of the LSB share their top plate (PM), a TopMetal1 bar two rows further in with no other top plate next to it, and the bottom plate of the first is P, reached through a via site. The fixed count and both unit sizes are read from the schematic, and fixed counts from 1 to 7 build. The switch nodes are reached by vias from below their plates.

Every cell passes drc, lvs and pex in that run, except that the LVS items of the lone rings stand on `signoff/pending` as 'tool:' rows (Section 6). The logic cells are described in Section 14, and their areas are from the run given there. `make check-rings` passes on all twelve ringed cells. pair_pmos_latch and tail_pmos pass drc, lvs and pex, and `make check-rings`, on the working tree of commit a9eb210 with the two cells added.

## 8 Pair capacitance balance

The balance bench (`benches/pair_balance.sp`) drives one terminal of a copy of each pair cell with 1 V of AC at 1 MHz and holds every other terminal at its DC bias, so the AC current gives the total capacitance of that terminal, devices and extracted wiring together. PMOS pairs conduct with the source at VDD, the gates at VDD/2 and the drains at VDD/4. NMOS pairs have the source at VSS and the gates and drains at VDD/2. For each cell the bench prints the mean gate and drain capacitance and the imbalance of each between the halves, 100 |Ca - Cb| / ((Ca + Cb) / 2), and the worst of all as `imbalance_pct`.

The row pair_balance holds `balance.imbalance_pct` at 1 % or less at every corner. A drain imbalance on the integration nodes of the StrongARM shifts its trip point by about I/gm of the input pair times the relative imbalance. By hand estimate, I/gm of a pair in weak or moderate inversion lies between n kT/q (about 40 mV at 27 C for n of 1.5) and a few times that, so 1 % keeps the pair's own systematic offset to a fraction of a millivolt, inside the 1 mV systematic-offset bound that the comparator is to hold. A gate imbalance turns the common part of the kickback into a differential error, and 1 % of the 5 mV kickback limit is 0.05 mV.

The worst values over the seven corners of `signoff run signoff/primitives.toml` at commit 0aebe01, with the gate and drain routing of Section 2, are given below. Every cell meets the row. The drain capacitance of the far cells is 2 fF to 3.6 fF lower than with the earlier routing (at commit 54bc979: 10.09 fF, 12.46 fF and 13.63 fF), because the drain buses no longer run beside the gate buses.

| Cell               | Gate (fF) | Gate imbalance (%) | Drain (fF) | Drain imbalance (%) |
|--------------------|-----------|--------------------|------------|---------------------|
| pair_pmos_input    | 11.04     | 0.52               | 7.07       | 0.67                |
| pair_nmos_latch    | 5.20      | 0.79               | 4.06       | 0.35                |
| pair_nmos_min      | 4.16      | 0.85               | 4.03       | 0.16                |
| pair_pmos_odd      | 12.63     | 0.005              | 8.85       | 0.006               |
| pair_nmos_centroid | 28.22     | 0.001              | 10.18      | 0.002               |
| pair_pmos_long     | 22.94     | 0.18               | 5.91       | 0.29                |

The common-centroid cells balance to within a thousandth of a percent, because each net meets the same surroundings in one row or the other. In an interdigitated row the two end fingers belong to half a and sit beside the dummies, where their gate wiring sees more substrate than the inner fingers of half b. This is the limit of the interdigitated pattern for small devices, and it is largest with single-finger units. For pair_nmos_min, runs at tt and ss_cold gave the gate imbalances below for the layouts that were tried, and the cell is drawn with four dummies a side. Part of the gain from more dummies is the longer gate buses, whose capacitance is the same on both halves.

The layouts of pair_nmos_min that were tried are listed below. The figures come from `signoff sim signoff/primitives.toml balance --corner tt` (or `--corner ss_cold`, or the whole `signoff run` for the row over the corners) on versions of the generator and of the cell script that were not committed, except the last row, which is the layout of commit 3f7a532.

| Dummies a side | Dummy gate contacts                    | Gate imbalance (%)  |
|----------------|----------------------------------------|---------------------|
| 1              | both sides, Metal1 ties to the next gate | 5.1 at tt         |
| 1              | both sides, Metal1 ties to the strips  | 3.2 at tt           |
| 1              | side away from half a                  | 1.26 at tt          |
| 2              | side away from half a                  | 1.07 to 1.09 over the corners |
| 3              | side away from half a                  | 0.96 at ss_cold     |
| 4              | side away from half a                  | 0.85 at ss_cold     |

For pair_pmos_latch the bench also drives SA and SB in turn, with both sources at VDD, and the source imbalance counts towards `imbalance_pct`, because SA and SB are the integration nodes P and Q in the comparator. The figures of `signoff run signoff/primitives.toml --out build/latch_signoff -j 2` on the working tree of commit a9eb210 with the cells pair_pmos_latch and tail_pmos added are given below, as the mean of the two halves in fF. The gate, drain and source imbalances are under 1e-13 % at every corner, because the layout and its extracted netlist are exact mirror images. The row's worst stays at 0.85 % (pair_nmos_min at ss_cold). The gate-drain wiring part of a half is 0.080 fF at every corner (0.24 fF extracted less 0.16 fF of the bare finger at tt), and the cross terms GA-DB and GB-DA are zero.

| Corner  | Gate (fF) | Drain (fF) | Source (fF) |
|---------|-----------|------------|-------------|
| tt      | 1.425     | 1.466      | 4.531       |
| tt_cold | 1.428     | 1.463      | 4.456       |
| tt_hot  | 1.422     | 1.473      | 4.700       |
| ss_cold | 1.407     | 1.482      | 4.594       |
| ss_hot  | 1.406     | 1.493      | 4.862       |
| ff_cold | 1.445     | 1.444      | 4.315       |
| ff_hot  | 1.436     | 1.453      | 4.537       |

The first layout of the cell shared a source strip between each dummy and its active finger, and `signoff sim signoff/primitives.toml balance --corner tt` gave it a source imbalance of 5.05 %, with the gate and drain exactly balanced. The extraction then gave the dummy of half a 0.16 um2 more source area than that of half b (Section 2), so each dummy now stands on an island of its own, which added 1.7 um to the width of the cell.

The bench's arithmetic is tested on capacitor-only stand-in cells in `tests/benches/balance.tcl`, whose cases include values just inside and just past 1 % and unequal gate and drain values in both orders. Its cases for split sources (`tests/cases/balance_split.txt`) add a source of either half larger, source values just inside and just past 1 %, the source against the gate and against another cell in both orders, and a deck without pair_pmos_latch, which must give no figure.

## 9 Gate-drain coupling of the pairs

The balance bench also drives each drain of a copy of every pair cell with 1 V of AC while each gate is held by a DC source of its own, so the AC current of a gate source gives the capacitance from that drain to that gate: gd_a (GA to DA) and gd_b (GB to DB) for each half, and the cross terms gd_ab (GA to DB) and gd_ba (GB to DA). The same fingers are also instantiated alone from the kit's models at the same bias, with pre_layout=0 as in the extracted netlists, which gives the device part; the models' default pre_layout=1 adds an estimate of the layout's own overlap to a schematic. The extracted value of the worse half less the device part is the wiring part, printed for each cell and for the worst cell.

Two own rows hold the wiring part at every corner. pair_gd_wiring holds that of pair_pmos_input at or below 0.5 fF, because its gate-drain wiring carries the swing of P and Q straight to the 330 Ohm source as kickback, and in the limiting amplifier it is Miller capacitance on the input. pair_gd_wiring_worst holds the worst cell at or below 0.8 fF. That is the 0.75 fF of pair_nmos_latch, the worst of the near cells, with 7 % to spare; a near cell keeps its gate risers beside the drain risers next to them, and that is the part the far wiring removes.

The wiring between the gate and drain nets of each half is given below in fF, from the coupling capacitors of the extracted netlists: before, at commit aa78112 (`signoff run signoff/primitives.toml`), and after, at commit 0aebe01 (the same command). The bench's wiring part after is the same to 0.01 fF at every corner, because the devices cancel.

| Cell               | Drains | GA-DA and GB-DB before | after | GA-DB and GB-DA before | after |
|--------------------|--------|------|------|------|------|
| pair_pmos_input    | far    | 3.66 | 0.08 | 0.02 | 0.14 |
| pair_pmos_odd      | far    | 5.09 | 0.50 | 0.05 | 0.14 |
| pair_nmos_centroid | far    | 5.13 | 0.55 | 0.04 | 0.12 |
| pair_nmos_latch    | near   | 1.98 | 0.75 | 0.01 | 0.01 |
| pair_nmos_min      | near   | 2.10 | 0.40 | 0.01 | 0.01 |
| pair_pmos_long     | near   | 3.27 | 0.34 | 0.01 | 0.01 |

With drains far, a little of the coupling moves to the cross terms, where the Metal3 drain risers pass the other half's gate pads. P and Q rise together during integration, so the cross terms add to the direct ones for the common part of the kickback: pair_pmos_input has 0.22 fF in all on each gate, against 3.68 fF before. The larger far cells keep about 0.5 fF, which is mostly the gate polysilicon beside the contacts of its own drain strip, over 1 um of width in pair_nmos_centroid.

The device part at each corner, from the same run at commit 0aebe01, is given below in fF for one half.

| Corner  | pmos_input | pmos_odd | pmos_long | nmos_latch | nmos_min | nmos_centroid |
|---------|-------|-------|-------|-------|-------|-------|
| tt      | 1.293 | 0.973 | 0.666 | 0.588 | 0.294 | 2.057 |
| tt_cold | 1.302 | 0.981 | 0.670 | 0.591 | 0.295 | 2.046 |
| tt_hot  | 1.281 | 0.964 | 0.662 | 0.585 | 0.292 | 2.112 |
| ss_cold | 1.277 | 0.963 | 0.655 | 0.575 | 0.288 | 1.973 |
| ss_hot  | 1.255 | 0.945 | 0.646 | 0.569 | 0.284 | 2.010 |
| ff_cold | 1.330 | 1.002 | 0.687 | 0.609 | 0.305 | 2.134 |
| ff_hot  | 1.311 | 0.985 | 0.680 | 0.603 | 0.302 | 2.244 |

In saturation the channel charge belongs to the source, so the gate-drain capacitance of a bare finger is its drain overlap, eps W lov / toxov, plus its outer fringe. For the PMOS model card of the kit with pre_layout=0, lov is 16.4 nm under toxov of 2 nm, and the fringe is 0.1 fF for each micron of width. Eight fingers of 0.5 um then give 8 x (0.142 + 0.050) = 1.53 fF by hand, against 1.29 fF simulated at tt; the overlap is partly depleted at this bias. `tests/benches/gate_drain.tcl` reads the three parameters from the model file, simulates the fingers alone and requires the two to agree within 35 %, which a factor of 2 either way fails.

The arrangements tried for pair_pmos_input are given below with the extracted wiring of a half in fF and the worst imbalance of the interdigitated NMOS cells that the same arrangement gave. They were drawn on copies of the generator (not committed) and extracted with the commands of signoff's own extraction; only the last two are in the generator, as drains far and drains near.

| Arrangement | GA-DA | GA-DB | NMOS imbalance |
|---|---|---|---|
| plan's routing: gate, drain and source buses in that order on each side | 3.66 | 0.02 | 0.85 % (gate) |
| drain buses moved 3 um away from the gate buses | 1.66 | 0.02 | not run |
| one Metal1 strap over the gate pads of each half, one gate riser, buses 3 um apart | 1.05 | 0.47 | not run |
| the same, with the drains taken across the row in Metal2 | 0.50 | 0.87 | not run |
| drains across in Metal3, straps on the outer half of the pads, one riser for each run of fingers | 0.29 | 0.09 | 3.5 % to 8.8 % (gate) |
| far: a riser on every gate pad, drains across in Metal3 | 0.08 | 0.14 | 1.29 % (gate), 1.21 % (drain) |
| near: the plan's risers with the source bus between gate and drain buses | 1.42 | 0.02 | 0.85 % (gate) |

Per-run straps leave the halves with different numbers of risers and different strap lengths, which unbalanced every interdigitated cell. Far wiring balances the common-centroid cells exactly and pair_pmos_input to 0.67 %, but in a small interdigitated row the outer half (a at both ends) meets other surroundings than the inner one: its drain risers pass the dummies' ties to the source, and its gate risers stand at the edge of the array. Variants were compared by the imbalance of the extracted wiring alone, without the devices, which reads higher than the bench: with near, pair_nmos_min and pair_nmos_latch show 1.0 % and 1.1 % of gate wiring imbalance and 0.2 % and 0.5 % of drain wiring imbalance, against 1.6 % of gate and 1.5 % to 1.8 % of drain wiring imbalance with far. Moving the dummy gate contacts to the other side, adding a riser on each dummy gate, tying each dummy to its outer strip alone, or taking the drains up on Metal4 left the worse of the two between 1.5 % and 5.4 %. Near keeps their balance as it was, so those three cells use it.

## 10 Mirror ratio error

The mirror bench (`benches/mirror_ratio.sp`) feeds each mirror cell an ideal reference current of 2 uA for each of its reference units and holds its output with an ideal source while the output |Vds| is swept from 0.3 V to 0.9 V in 10 mV steps. The low end is a limiter tail under its input pair, and the high end is a bias leg beside a diode-connected load at 1.2 V. The error of a cell is the largest |Iout / (N Iref) - 1| over the sweep, and the bench prints it for each cell and the worst of the four as `ratio_error_pct`.

The row mirror_ratio holds `mirror.ratio_error_pct` at 10 % or less at every corner. A ratio error moves a limiter stage's tail current by the same fraction. The limited swing I R moves with it, and so does the gain of an input pair in weak inversion, by 0.8 dB a stage at 10 %. That is no more than the spread of the rppd load resistor (235 to 285 Ohm per square, SG13G2 Process Specification, section 2.8 Rppd) already brings, so the mirror does not set the limiter's margins. The row covers the systematic error only; random mismatch of the mirror units is not simulated, and wire resistance is not extracted.

The errors of `signoff run signoff/primitives.toml` at commit 54bc979 are given below, in %.

| Corner  | mirror_nmos_1x1 | mirror_nmos_1x4 | mirror_pmos_1x1 | mirror_pmos_1x4 |
|---------|-----------------|-----------------|-----------------|-----------------|
| tt      | 5.12            | 5.11            | 1.28            | 1.28            |
| tt_cold | 5.90            | 5.90            | 1.37            | 1.37            |
| tt_hot  | 5.27            | 5.27            | 1.33            | 1.33            |
| ss_cold | 4.97            | 4.97            | 1.52            | 1.52            |
| ss_hot  | 6.05            | 6.05            | 1.50            | 1.50            |
| ff_cold | 6.88            | 6.88            | 1.20            | 1.20            |
| ff_hot  | 4.94            | 4.93            | 1.13            | 1.14            |

The NMOS error is set by the output conductance of the PDK model, which leaves gds/Id at about 0.23 per volt even at a length of 6 um at ss and -40 C, so no simple mirror tried while sizing stayed under about 6 % at every corner. A cascode is the remedy if the limiter needs a tighter bias. The bench's arithmetic is tested on stand-in cells (a current-controlled source with a resistor to a knee voltage) in `tests/benches/mirror_ratio.tcl`, with the worst error at either end of the sweep, in either cell, of either sign, just inside and just past 10 %, and with a missing cell or a garbled value, which must give no figure.

## 11 MIM group ratios, trim steps and unit capacitance

The MIM bench (`benches/mim_ratio.sp`) drives one group port of a copy of each array with 1 V of AC at 1 MHz, holds the group's top node with a 0 V source and every other port on a quiet node, and takes the capacitance from the group to its top node as |I| / (2 pi f). The series LSB is driven from its switched plate PS0 or QS0. The bench prints each group's capacitance, its ratio to the one-unit group of its array (C1, P1 or Q1), the worst |ratio / ideal - 1| over C0, C2, C3, C4, X0 (against 1/2), X2 and X3 as `ratio_error_pct`, and the worst difference between a P group and its Q group. The row mim_ratio holds `mim.ratio_error_pct` at 2 % or less at every corner. The step from code 7 to 8 exchanges bit 3 for bits 2, 1 and 0, so its DNL is at most 13 times the ratio error in LSB, and 2 % leaves 0.26 LSB. mim_4x4 is unchanged from commit 54bc979: C0 2.457 fF, C1 2.422 fF, C2 4.849 fF, C3 9.573 fF and C4 19.659 fF at tt, 1.46 % at worst (C4).

This plate-to-plate value is not what a group adds to its node in the comparator. An unused group's plate net is tied to its own node, so every parasitic of that net loads the node while the group is off and leaves it when the group is on. The step of a group is its on-minus-off capacitance. The step bench (`benches/mim_steps.sp`) sets the switch states of every code of each side (0 to 15) on 32 copies of mim_trim, a used plate net on VSS and an unused one tied to its node, drives the node with 1 V of AC with every other net on ground, and prints the capacitance at P and at Q for each code, the mean step (`lsb_p_ff`, `lsb_q_ff`), the largest step, the smallest step in LSB, the worst DNL against the mean step of its side (`dnl_lsb`), `monotonic` (1 when every step of both sides is positive) and the largest difference between P and Q at one code. The rows below hold it at every corner.

| Row           | Figure                         | Limit           | Reason |
|---------------|--------------------------------|-----------------|--------|
| mim_monotonic | `mim_steps.monotonic`          | at least 1      | a step that falls sends the trim search the wrong way |
| mim_dnl       | `mim_steps.dnl_lsb`            | -0.5 to 0.5 LSB | a step past half an LSB lets the search skip a code |
| mim_pq        | `mim_steps.pq_difference_ff`   | at most 0.13 fF | a quarter of the 1 mV systematic_offset bound at the 1.82 mV/fF of the trim at ff_hot (1.97 mV for a 1.08 fF LSB, the sizing study, Section 7) |

The array of commit c680794 had its switched plates on Metal5 between the VSS plates of the fixed units, with stubs and tracks that ran beside VSS Metal5 and beside each other. The step bench on its extracted netlist at tt gives the transfer below (capacitance at P in fF, the Q side is equal). Bit 3 steps by 4.4 fF instead of about 8.7 fF, and the transfer falls by 7.0 fF from code 7 to code 8 (DNL -16.1 LSB).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C at P | 47.86 | 49.23 | 51.00 | 52.37 | 54.79 | 56.14 | 57.93 | 59.29 | 52.28 | 52.98 | 53.15 | 53.85 | 53.29 | 53.97 | 54.16 | 54.84 |

In the present array the switched plates of PS1 to PS3 lie in one row along the ring. Every switched unit has the same neighbours on Metal5, the ring above and a VSS shield plate 0.24 um below, so each loses the same share of its plate-to-plate value to VSS when its net is tied to P, and the groups stay binary. The groups are kept apart by empty sites, so no plate net faces another one, and every net of a group is joined plate to plate (sheets), so no track runs beside other metal. The comparator reaches each switch node by vias from below its plates.

The LSB is the hard part, because its middle node PM floats and a whole plate (PS0) carries half an LSB, so its loss to VSS and to the substrate is a larger share of its step than that of a whole unit. Whatever PM or PS0 couples to VSS lowers the step more than the plate-to-plate value, and whatever they couple to P raises both, so with equal units the LSB cannot meet mim_ratio and step like half a unit at the same time. The cell therefore uses the switched row's own loss to match that of the LSB, and a smaller unit for the two LSB units (1.15 um against 1.22 um), which sets the plate-to-plate value. The LSB pair sits two rows in from the switched row, its units side by side under one TopMetal1 bar with no other top plate in its row or the rows next to it.

The table below gives the attempts, each run in a scratch copy of the tree with the map of the cell script and the schematic changed (not committed), by `signoff sim` of the mim and mim_steps benches at tt. The LSB ratio is the step from code 0 to code 1 over half the step of bit 1, which a binary array makes 1.

| Attempt | Arrangement | P0 ratio (ideal 0.5) | LSB ratio | Worst DNL (LSB) | Worst group ratio error (%) |
|---------|-------------|----------------------|-----------|-----------------|-----------------------------|
| 1 | switched row between the ring and the VSS plates of the fixed units, PM on Metal5 between the LSB units, PS0 a TopMetal1 island with a via site | 0.537 | 0.61 | 0.53 | 7.47 |
| 2 | PM a TopMetal1 bar across an empty site, P shield plate above the gap (commit c27573f) | 0.500 | 0.73 | 0.39 | 1.46 |
| 3 | attempt 2 with the LSB units side by side | 0.546 | 0.96 | 0.14 | 9.18 |
| 4 | switched plates between P plates (fixed units turned over), a via site under each switched unit | 0.534 | 0.86 | 0.17 | 6.88 |
| 5 | attempt 2 with rows 2.59 um apart wherever a site holds no top plate | 0.510 | 0.87 | 0.26 | 1.95 |
| 6 | attempt 5 with the LSB units side by side | 0.548 | 1.05 | -0.16 | 9.53 |
| 7 | attempt 6 with every other unit 1.20 um | 0.507 | 0.96 | 0.16 | 1.55 |
| 8 | shield row under the switched row, fixed units and via sites behind it, units 1.22 um (the cell) | 0.507 | 1.04 | -0.09 | 1.37 |

Attempts 2 and 5 meet every row of the array but leave the LSB 13 % to 27 % short, and in the comparator the trim DNL then stays at 0.57 LSB to 0.81 LSB at every corner (the sizing study, Section 9). Attempts 3, 4 and 6 step well but their LSB is 7 % to 10 % over half a unit plate to plate and fails mim_ratio. A smaller LSB unit solves both, and attempt 8 also moves the fixed units out of the switched units' neighbourhood, so that their count can follow the comparator without changing the steps. The results of `signoff run signoff/primitives.toml` at commit 280a185 are given below, in fF at tt. The MIM has no corner in the lock, so the other six corners agree to within 0.0003 LSB.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C at P | 25.97 | 26.91 | 27.78 | 28.71 | 29.69 | 30.63 | 31.46 | 32.40 | 33.22 | 34.16 | 35.02 | 35.96 | 36.87 | 37.81 | 38.64 | 39.58 |

The mean step is 0.907 fF. Bit 0 steps by 0.937 fF, bit 1 by 1.805 fF, bit 2 by 3.716 fF and bit 3 by 7.247 fF, 20 % less than their plate-to-plate values (the loss to the ring and the shields). The worst DNL is -0.09 LSB and the smallest step 0.91 LSB. Both sides are equal to 1e-14 fF, because Q is the exact point mirror of P. The group ratios are 0.5069 (P0), 2.0186 (P2) and 4.0527 (P3), 1.37 % at worst, and mim_4x4 is unchanged. The cell is 1179 um2.

The step bench is compared once with a hand calculation in `tests/benches/mim_steps.tcl`. The test reads every capacitor of the extracted netlist that `signoff extract signoff/primitives.toml mim_trim` writes, takes each cap_cmim unit as 1.5 fF/um2 of area and 40 aF/um of perimeter, solves the floating middle nodes of the LSB, and sums the capacitance at P and at Q for codes 0, 7, 8 and 15. The bench's values at tt must agree within 1 %, which fails a factor of two and a used plate tied to the node instead of VSS; at commit 280a185 they agree to five digits. The same test runs the bench on ideal-capacitor stand-ins: plate nets coupled to VSS and to each other, DNL just inside and just past both limits, the worse DNL, the larger step and the larger P-Q difference on either side, steps just positive and just negative on each side, and a missing cell or a garbled value, which must stop ngspice with no figure.

The unit capacitance is compared once with a hand calculation in `tests/benches/mim_unit.tcl`. With the specific area capacitance of 1.5 fF/um2 and the perimeter capacitance of 40 aF/um of the SG13G2 Process Specification, section 2.12 MIM Capacitor, a 1.15 um unit is 1.5 x 1.3225 + 0.040 x 4.6 = 2.168 fF. The extracted one-unit group C1 of mim_4x4 at tt is 2.422 fF, 11.7 % above it (the rest is wiring and Magic's fringe extraction), inside the test's 20 % tolerance, which fails half and double the hand value. The same test runs the bench on ideal-capacitor stand-ins: the worst group in both orders, errors of both signs, the LSB pair high and low, and a missing cell or garbled value, which must give no figure.

## 12 Input pair mismatch

The mismatch bench (`benches/pair_mismatch.sp`) biases pair_pmos_input as in the comparator's integration phase: the source at VDD through the closed tail switch, the gates at the 0.6 V common mode, and the drains at VDD/4 while P and Q charge. It sweeps the differential gate voltage from -80 mV to 80 mV in 0.2 mV steps and prints as `vos_mv` the voltage at which the two drain currents are equal. The row pair_offset runs it on 40 fixed-seed mismatch samples at each of the seven corners of the lock and holds the sigma at 5.5 mV or less. That is the pair's share of the 6 mV offset design target at ff and 125 C in Section 4 of the Design Plan (4.3 mV of threshold term and about 3.5 mV of length and width terms, 5.5 mV together), the rest being left to the cross-coupled pair.

The hand calculation in `tests/benches/mismatch.tcl` takes the coefficients of the PDK's ngspice mismatch model by name: `sg13g2_lv_pmos_delvto_mm` (2.2 mV um, threshold), `sg13g2_lv_pmos_factuo_mm` (0.0033 um, mobility factor), `sg13g2_lv_pmos_dl_mm` (2 nm, length) and `sg13g2_lv_pmos_dw_mm` (4 nm, width). The model draws each of them for every device, the first two divided by the square root of its area. The drain current of one finger and its sensitivities to the gate voltage, the length and the width are taken from the nominal model at the bench's bias (the same finger with the gate 1 mV lower, 1 nm longer and 1 nm wider, in one operating point). The mobility factor is taken to scale the whole current, an upper bound where velocity saturation sets in. Each finger is its own device in the extracted netlist, so with n fingers a half the current error of a half grows as the square root of n while its gm grows as n, and the offset sigma is sqrt(2/n) times the root sum of squares of the four terms of one finger over gm of one finger. The test fails where the sampled sigma is more than 25 % from the hand value at tt or at ff and 125 C.

With the present pair, eight fingers of 0.5 um by 0.15 um a half, the hand terms and the sampled sigma of `signoff run signoff/primitives.toml` at commit 54bc979 (the same figures as the test's `signoff sim` runs) are given below, in mV.

| Corner  | Threshold | Mobility | Length | Width | Hand total | 40 samples | Ratio |
|---------|-----------|----------|--------|-------|------------|------------|-------|
| tt      | 4.02      | 0.67     | 0.63   | 0.50  | 4.15       | 3.96       | 0.95  |
| ff_hot  | 4.02      | 1.04     | 1.58   | 0.70  | 4.49       | 4.27       | 0.95  |

The 40-sample sigma at the other corners is 3.91 mV (tt_cold), 4.09 mV (tt_hot), 3.91 mV (ss_cold), 3.97 mV (ss_hot) and 3.98 mV (ff_cold), so the row holds at every corner with 1.2 mV of margin at the worst, ff and 125 C. A run of 300 samples (`signoff sim signoff/primitives.toml mismatch --corner C --samples 300`) gave 4.05 mV at tt and 4.35 mV at ff and 125 C.

The pair was first drawn as the Design Plan sized it, four fingers of 1 um by 0.13 um a half. On the same bench, run by a configuration under `build/dev/` that held the pair of commit bc209ca, it gave 5.57 mV at tt and 7.05 mV at ff and 125 C with 40 samples, and 5.52 mV and 7.06 mV with 300, against hand values of 4.80 mV and 6.12 mV (length terms 1.93 mV and 4.16 mV). It missed the pair's 5.5 mV share at ff and 125 C, because the threshold roll-off of the PDK model at 0.13 um makes the length term nearly as large as the threshold term there. At that length the sampled sigma also lay 15 % above the hand value. Each term sampled alone, with the other three coefficients set to zero in a scratch deck over 100 seeds, matched its hand term within 10 % at tt, so the excess comes from the terms together; at 0.15 um the two methods agree within 5 %.

The candidates below were run at ff and 125 C with 300 samples, each on a rebuilt cell, from a scratch script that rewrote the schematic (not committed). The hand values come from the same calculation as the test.

| Fingers a half | Finger W x L (um) | Gate area a half (um2) | Hand (mV) | 300 samples (mV) |
|----------------|-------------------|------------------------|-----------|------------------|
| 4              | 1.0 x 0.13        | 0.52                   | 6.12      | 7.06             |
| 4              | 1.0 x 0.15        | 0.60                   | 4.85      | 5.04             |
| 4              | 0.75 x 0.18       | 0.54                   | 4.66      | 4.79             |
| 8              | 0.5 x 0.15        | 0.60                   | 4.49      | 4.35             |

The eight-finger pair keeps the total width of 4 um, lowers the length term by averaging over twice the fingers and by the longer gate, and meets the share with the largest margin. Its gate area is 15 % larger than that of the first pair, which adds to the gate capacitance that sets the kickback; the kickback row is judged in the comparator's sizing study, where this pair is used.

## 13 Run time

The whole of CI on a clean clone of commit 54bc979 with the shared folder beside it (`HOME=$(mktemp -d) bash .ci/run`, under `/usr/bin/time -v`, on this machine's 8 cores) took 240.5 CPU seconds (225.6 s user and 14.9 s system) in 71 s of wall time, and ended with 256 passed and 0 failed. Within it, `signoff run signoff/primitives.toml` alone, run again the same way on that clone's build, took 184.4 CPU seconds (174.2 s user and 10.2 s system) in 35 s of wall time. The 280 mismatch runs, the DRC of fourteen cells and the planted fault, which rebuilds every view in a copy, take most of it.

Section 8 of the Design Plan allows 1 CPU minute for building the views, 2 for the own tests and 3 for the primitives sign-off. The sign-off now takes 3.1 CPU minutes, slightly over its line, while the views and own tests together take 0.9 of their 3, so the three stages use 4.0 of their 6 CPU minutes. It was not run on a 2-core machine.

## 14 Logic cells

The comparator's own logic is drawn as rows of cells that abut left to right (Section 5.1 of the Design Plan). Every cell has the same height, a VSS rail along the bottom and a VDD rail along the top on Metal1, a p+ substrate tap under the VSS rail and an n+ well tap under the VDD rail, and an NWell over its upper part whose lower edge lies at the same height in every cell. Cells placed side by side therefore share their rails and their well, with no notch between them. Each NMOS and PMOS finger comes from the PDK generator with one contact column on each side and no gate contact. The gate poly of a column runs from the NMOS up to the PMOS, or to its own pad where the column holds only an NMOS, and takes one contact on a pad that a Via1 can land on. Outputs are joined on Metal1 tracks between the two rows, and every port is on Metal1.

### 14.1 Row

The row has the dimensions below. The NMOS channels start at one height and the PMOS channels end at one height, so the widest NMOS (1.2 um, trim_group_3) and the widest PMOS (0.9 um, logic_inv_long) set the height together with the NWell spacings.

| Quantity                          | Value (um) |
|-----------------------------------|------------|
| Row height                        | 4.46       |
| VSS rail (Metal1)                 | 0 to 0.60  |
| VDD rail (Metal1)                 | 3.86 to 4.46 |
| Tap diffusion, both taps          | 0.30 high, 0.24 from the top and bottom edges |
| p+ tap end from a cell side       | 0.185      |
| n+ tap end from a cell side       | 0.24       |
| NMOS channel bottom               | 0.87       |
| PMOS channel top                  | 3.59       |
| NWell lower edge                  | 2.38       |

The taps end inside the cell sides, so that a lone cell passes the NWell enclosure of its n+ tap (NW.e) and the pSD of two neighbouring p+ taps keeps the pSD space (pSD.b). Every other layer either runs through the side (rails and NWell) or keeps half its space from it. The outline of a cell is therefore exactly its GDS bounding box, and two cells abut with their outlines touching. A cell narrower than about 1 um would miss the pSD area of its substrate tap (pSD.k), and the drawing stops on such a cell.

`reach::logic_row` draws a row into the edit cell. It takes the parameters below as name and value pairs.

| Parameter | Values                     | Meaning |
|-----------|----------------------------|---------|
| cells     | list of entries            | each entry a cell name, or a cell name and `mirrored` for the cell flipped left to right inside its own outline |
| origin    | x y in um, 5 nm grid       | lower left corner of the first cell |

The procedure returns a dictionary with the entries below. Every shape is {layer x1 y1 x2 y2} in um, in the coordinates of the edit cell.

| Entry   | Contents |
|---------|----------|
| outline | box of the whole row |
| height  | row height |
| cells   | one dictionary a cell, in the order given, with `cell`, `mirrored` (0 or 1), `outline` and `ports` |
| ports   | in each cell, a list of Metal1 shapes for every port and every inner net, the rails included; the first shape of a port is the one that its label stands on |

An empty list, an unknown cell, an entry with any word besides `mirrored`, an origin that is not two numbers on the grid and an unknown parameter are refused with an error that names the parameter. Sizes are read from `spice/CELL.spice` by device name, and a width under the PDK minimum of 0.15 um, an NMOS over 1.2 um or a PMOS over 0.9 um are refused, because the row height does not hold them.

### 14.2 Cells

The cells and their devices are listed below. Every device name and size equals that of the comparator device it stands for in `spice/comparator.spice`, and the cell script refuses to build a cell whose schematic differs.

| Cell              | Ports                      | Devices (W / L in um)                                          | Stands for |
|-------------------|----------------------------|----------------------------------------------------------------|------------|
| logic_inv         | A Y VDD VSS                | XIA1 NMOS 0.3 / 0.13, XIA2 PMOS 0.6 / 0.13                      | XIA1 and XIA2, and at the same size XIB, XC1 and XC2, XC3 and XC4 |
| logic_inv_long    | A Y VDD VSS                | XC5 NMOS 0.3 / 1.5, XC6 PMOS 0.9 / 1.5                          | last clock buffer stage |
| logic_nand2       | A B Y VDD VSS              | XLA1, XLA2 PMOS 0.6 / 0.13 in parallel, XLA3, XLA4 NMOS 0.6 / 0.13 in series through LA | one half of the output latch (A is XBN, B is OUTB, Y is OUT) |
| logic_switch      | NODE CLKB VDD VSS          | XRP NMOS 0.3 / 0.13 from NODE to VSS                            | each reset switch of P, Q, XA and XB |
| trim_group_0 to 3 | EN PF PS NODE VDD VSS      | XPN, XPI 0.3 / 0.13 (enable inverter), XPS and XPT 0.15, 0.3, 0.6 and 1.2 / 0.13 by group | one trim group of P (EN is TRIMP[g], NODE is P); the Q side uses the cell mirrored |

The NMOS row of a trim group holds the inverter's NMOS, a diffusion break and then the plate switch to VSS and the tie switch, which share the PS strip. The switches of group 0 are 0.15 um wide, which the pair and mirror generators refuse (Section 2). With one contact column the PDK generator draws them with a dogbone, the diffusion widening to 0.3 um at the contacts, which lie 0.14 um from the gate so that the wider Activ keeps its 0.07 um from the GatPoly (Gat.d). These fingers pass the KLayout deck, and LVS reads them as 0.15 um devices. Fingers of unequal width never share a strip, because the wider diffusion would run beside the narrower finger's gate poly.

The cell boxes below are those of the run in Section 14.3.

| Cell              | Box (um)      | Area (um2) |
|-------------------|---------------|------------|
| logic_inv         | 1.43 x 4.46   | 6.38       |
| logic_inv_long    | 2.80 x 4.46   | 12.49      |
| logic_nand2       | 1.94 x 4.46   | 8.65       |
| logic_switch      | 1.02 x 4.46   | 4.55       |
| trim_group_0      | 2.875 x 4.46  | 12.82      |
| trim_group_1 to 3 | 2.755 x 4.46  | 12.29      |

### 14.3 Sign-off

`signoff run signoff/primitives.toml --out build/logic_signoff/final --only drc,lvs,pex -j 2` was run on the working tree of commit a9eb210 together with the changes that added these cells (and the unfinished work of other cells in that tree). It gave the results below for the logic cells. The run is partial, because `--only` leaves out the benches, the lock and the planted fault.

| Cell          | drc          | lvs                          | pex wiring (fF) |
|---------------|--------------|------------------------------|-----------------|
| logic_inv     | no violation | 2 devices and 4 ports match  | 0.917           |
| logic_inv_long| no violation | 2 devices and 4 ports match  | 1.428           |
| logic_nand2   | no violation | 4 devices and 5 ports match  | 1.683           |
| logic_switch  | no violation | 1 device and 4 ports match   | 0.475           |
| trim_group_0  | no violation | 4 devices and 6 ports match  | 1.921           |
| trim_group_1  | no violation | 4 devices and 6 ports match  | 1.901           |
| trim_group_2  | no violation | 4 devices and 6 ports match  | 1.988           |
| trim_group_3  | no violation | 4 devices and 6 ports match  | 2.244           |

The sign-off does not judge abutment here, because the cells are listed as blocks of an analog library. The own test `tests/generators/logic_row.tcl` stands in for it. It draws every cell plain and mirrored in one row, and sixteen rows in which each variant stands before and after every other, so that every ordered pair of the sixteen variants meets once, and Magic's DRC finds no error in either. It also checks that the outlines abut from the origin, that every port of each schematic has metal inside its cell and that a mirrored cell's ports are the mirror images of the plain cell's. A gap of 5 nm between two cells must give DRC errors. The GDS of the sixteen rows that the test writes (`build/tests/logic_pairs.gds`) was also run once through the PDK's KLayout deck with its extra rules and without density (`run_drc.py --mp=1 --density_thr=2 --no_density`), which found no violation. The same script runs `tests/generators/logic_sizes.tcl`, which holds every logic cell's schematic against the comparator's devices by name, model, width and length, with widths and lengths 5 nm over and under, an unknown device, a wrong model, a missing width, an empty subcircuit, a garbled value and a missing file, each of which must be reported.

