<!--
  primitives.md: guide to the layout primitives and their cells
-->

# Layout Primitives: Matched Pair and Guard Ring

## 1 Design

The primitives are Magic Tcl procedures in `mag/lib/` that draw into the current edit cell and return the metal of every terminal, so that a caller can route to it. Devices are drawn by the PDK's Magic generators for sg13_lv_nmos and sg13_lv_pmos, one finger at a time, and the primitives place, connect and surround them. A cell script in `mag/` reads the device sizes and nets from the cell's schematic in `spice/`, draws the primitive with its guard rings, labels every port on metal in the top cell, flattens the drawing and writes `build/gds/CELL.gds`. Each cell is signed off alone by `signoff run signoff/primitives.toml`, which runs the PDK's KLayout DRC deck, LVS through Magic and netgen, capacitance extraction and the balance bench of Section 4.

## 2 Matched pair

`reach::pair` draws two matched halves, a and b, with a common source. It takes the parameters below as name and value pairs.

| Parameter | Values                          | Meaning |
|-----------|---------------------------------|---------|
| type      | nmos, pmos                      | sg13_lv_nmos or sg13_lv_pmos |
| width     | 0.3 to 20 um, 5 nm grid         | width of one finger |
| length    | 0.13 to 10 um, 5 nm grid        | gate length |
| fingers   | 1 to 32                         | fingers of each half in a row; even for interdigitated |
| pattern   | interdigitated, commoncentroid  | one ABBA row, or two rows (a then b, and b then a) |
| dummies   | 1 to 4                          | shorted dummy fingers at each end of every row |
| origin    | x y in um                       | gate centre of the first finger |

An interdigitated row repeats a, b, b, a in units of two fingers when the count per half is a multiple of four (a a b b b b a a), and in single fingers otherwise. The common-centroid pattern places a row of a followed by b above a row of b followed by a, so both halves share the centroid in x and in y.

Fingers share diffusion. A drain region is only ever shared by two fingers of the same half, so a run of fingers with an odd count ends on its drain at a diffusion break, and a single-finger interdigitation gives every finger its own drain at an island edge, for both halves alike. The dummies sit on source diffusion at both ends of each row, with the gate tied to the source in Metal1, so that LVS drops them as shorted devices. A dummy takes its gate contact on the side away from the gate contacts of its active neighbour, which keeps its metal away from that half. Each finger of the pair is its own device after extraction, so the length and width errors of the mismatch model average over the fingers.

The source and drain strips use two contact columns, which widens the finger pitch to the gate length plus 0.72 um and leaves room for a Metal2 riser on every gate and every strip. Half a has its gate contacts above the row and its gate and drain buses above it on Metal3, and half b is the mirror image below. The source bus runs on both sides. Every bus spans the full width of the row, so both halves see the same wiring. The two rows of a common-centroid pair share the source bus between them, and Metal4 straps at the left (a) and right (b) ends join the buses of the two rows. The procedure returns a dictionary with the outline and, for each of ga, gb, da, db and s, a list of shapes {layer x1 y1 x2 y2} in um.

Parameters are checked before anything is drawn. A width under the PDK minimum of 0.15 um, a length under 0.13 um, an odd finger count in the interdigitated pattern, an unknown parameter name and a value off the 5 nm grid each stop the procedure with an error that names the parameter. Widths from 0.15 um to 0.3 um are legal in the PDK but are refused here too, because the PDK generator draws such a finger with a dogbone contact that breaks rule Gat.d at two contact columns.

## 3 Guard ring

`reach::guard_ring` draws a closed tap ring just outside an inner box. It takes the parameters below.

| Parameter | Values            | Meaning |
|-----------|-------------------|---------|
| type      | ptap, ntap        | p+ substrate tap, or n+ well tap with its NWell |
| inner     | x1 y1 x2 y2 in um | box that the ring surrounds |
| width     | 0.3 to 5 um       | width of the tap diffusion |
| rows      | 1 or 2            | contact rows along every side |

The ring carries contacts along every side and continuous Metal1 over its whole width. An ntap ring fills its outline with NWell, 0.31 um beyond the tap. A PMOS pair is surrounded by an ntap ring on its bulk net, 0.3 um outside the pair, inside a ptap ring on VSS 0.4 um outside that NWell. An NMOS pair has a single ptap ring on VSS 0.3 um outside it. The procedure returns the outline and the four Metal1 sides.

## 4 Cells

The cells below are signed off alone. Sizes come from the schematics, and the areas are those of `signoff run signoff/primitives.toml` at commit 3f7a532.

| Cell               | Type | Finger W x L (um) | Fingers a half | Pattern          | Dummies | Area (um2) |
|--------------------|------|-------------------|----------------|------------------|---------|------------|
| pair_pmos_input    | pmos | 1.0 x 0.13        | 4              | interdigitated   | 1       | 116.0      |
| pair_nmos_latch    | nmos | 0.3 x 0.13        | 4              | interdigitated   | 1       | 60.5       |
| pair_nmos_min      | nmos | 0.3 x 0.13        | 2              | interdigitated   | 4       | 79.9       |
| pair_pmos_odd      | pmos | 0.5 x 0.13        | 6 (3 a row)    | commoncentroid   | 1       | 178.2      |
| pair_nmos_centroid | nmos | 1.0 x 0.5         | 4 (2 a row)    | commoncentroid   | 2       | 159.3      |
| pair_pmos_long     | pmos | 0.5 x 1.0         | 4              | interdigitated   | 2       | 208.0      |
| guard_ring_ptap    | ring | 4 x 4 um inner box |               |                  |         | 23.6       |
| guard_ring_ntap    | ring | 4 x 4 um inner box |               |                  |         | 29.4       |

pair_pmos_input is the comparator's input pair, 4 um by 0.13 um a side in four separate fingers, in its NWell with the n+ ring inside the p+ ring. pair_nmos_latch is at the size of the latch's cross-coupled devices (1.2 um a side). The other four cover the smallest finger this generator draws, an odd finger count in a row, both patterns, both types and a bias-grade length.

The lone rings pass DRC only. signoff's LVS refuses a cell whose schematic holds no device, so their LVS items stand on `signoff/pending` as 'tool:' rows, and each ring type goes through LVS inside the pair cells, where it ties the bulk. The guard-ring layout check that is to stand in for them is not built yet.

## 5 Capacitance balance

The balance bench (`benches/pair_balance.sp`) drives one terminal of a copy of each pair cell with 1 V of AC at 1 MHz and holds every other terminal at its DC bias, so the AC current gives the total capacitance of that terminal, devices and extracted wiring together. PMOS pairs conduct with the source at VDD, the gates at VDD/2 and the drains at VDD/4. NMOS pairs have the source at VSS and the gates and drains at VDD/2. For each cell the bench prints the mean gate and drain capacitance and the imbalance of each between the halves, 100 |Ca - Cb| / ((Ca + Cb) / 2), and the worst of all as `imbalance_pct`.

The row pair_balance holds `balance.imbalance_pct` at 1 % or less at every corner. A drain imbalance on the integration nodes of the StrongARM shifts its trip point by about I/gm of the input pair times the relative imbalance. By hand estimate, I/gm of a pair in weak or moderate inversion lies between n kT/q (about 40 mV at 27 C for n of 1.5) and a few times that, so 1 % keeps the pair's own systematic offset to a fraction of a millivolt, inside the 1 mV systematic-offset bound that the comparator is to hold. A gate imbalance turns the common part of the kickback into a differential error, and 1 % of the 5 mV kickback limit is 0.05 mV.

The worst values over the seven corners of the same run are given below. Every cell meets the row.

| Cell               | Gate (fF) | Gate imbalance (%) | Drain (fF) | Drain imbalance (%) |
|--------------------|-----------|--------------------|------------|---------------------|
| pair_pmos_input    | 7.38      | 0.54               | 7.00       | 0.022               |
| pair_nmos_latch    | 5.20      | 0.79               | 5.01       | 0.029               |
| pair_nmos_min      | 4.16      | 0.85               | 5.38       | 0.019               |
| pair_pmos_odd      | 11.90     | 0.002              | 12.46      | 0.000               |
| pair_nmos_centroid | 27.26     | 0.001              | 13.63      | 0.000               |
| pair_pmos_long     | 22.94     | 0.18               | 8.17       | 0.006               |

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

The bench's arithmetic is tested on capacitor-only stand-in cells in `tests/benches/balance.tcl`, whose cases include values just inside and just past 1 % and unequal gate and drain values in both orders.

## 6 Run time

The CPU time of `signoff run signoff/primitives.toml` on this machine (8 cores) at commit 3f7a532, measured with `/usr/bin/time -v` after `make views`, was 42.2 s (39.2 s user and 3.0 s system) in 12.3 s of wall time. This is the first point of the CI budget, against the 3 CPU minutes that Section 8 of the Clocked Comparator with Offset Trim, IHP SG13G2: Design Plan allows for the primitives sign-off.
