# reach-cells

reach-cells is a clocked comparator for the IHP SG13G2 process, together with the layout primitives it is built from. The comparator cuts the limited IF of a UHF proximity-link receiver to one bit, as in "A Microtransceiver for UHF Proximity Links Including Mars Surface-to-Orbit Applications", Section III.F. It is a StrongARM latch with a PMOS input pair and an SR hold stage. Its offset is trimmed by switching groups of unit MIM capacitors onto one integration node or the other. The trim search is a Verilog state machine that decodes its code into the eight group enables of the block, and it is co-simulated with the transistor-level circuit in ngspice through d_cosim.

The primitives are Magic Tcl procedures that draw into the current edit cell and return the positions of their terminals. The library contains a matched pair with dummies (interdigitated or common centroid), a current mirror, a unit cap_cmim array and a guard ring. Devices are placed with the PDK's Magic device generators for sg13_lv_nmos, sg13_lv_pmos and cap_cmim, and every primitive is also drawn and signed off as a cell of its own, so the next blocks (first a differential IF limiting amplifier) can reuse them.

The SPICE schematic of a cell is the single source of its device sizes. Each layout generator reads the sizes from that schematic by device name, and LVS then checks the wiring that the generator drew. The hand-over views are to be a LEF abstract in `lef/`, a Verilog behavioural model in `rtl/` and a datasheet in `doc/`. At present the four primitives are built and signed off as cells of their own, with their benches and the guard-ring check; `doc/primitives.md` describes them. The comparator exists as a schematic with its benches, sized over all corners in `doc/sizing.md`, and its trim search state machine is co-simulated in the offset and trim benches. Its cells (own logic cells, latch PMOS pair and tail included) are drawn and signed off alone, and the block is placed but not yet wired, as `doc/layout.md` describes.

## 1 Building and testing

Everything is run from the repository root with GNU make, through the targets below.

| Command            | Action |
|--------------------|--------|
| `make`             | builds every view (layouts, and the co-simulation libraries in `build/cosim/`) and runs `signoff run` on `signoff/primitives.toml` and `signoff/comparator.toml` |
| `make test`        | runs the project's tests, then `signoff run` on each configuration, prints `signoff/pending`, and ends with a line `N passed, N failed` |
| `make check-rings` | runs the guard-ring check on every cell that carries a ring |
| `make estimate`    | estimates the wiring of the placed comparator and runs the decision, kickback and trim benches on it with the extracted trim array (after `make`) |
| `make picture`     | renders the placed comparator to `doc/comparator_placement.png` |

Built files go to `build/`, which is not committed. GDS, waveforms and extraction output are never committed, because every one of them is rebuilt from source.

CI runs `bash .ci/run`. The script installs any of make, tcl, rsync, patch and python3 that is missing through apt, stops with an error when one of the tools of Section 4 or the PDK is absent, sets an empty HOME and calls `make test`.

## 2 Sign-off

Sign-off is done by `signoff`, the sign-off command installed on the machine. The project configures it in `signoff/NAME.toml`, and `signoff` judges DRC, LVS, parasitic extraction and the specification rows that the benches measure on the extracted netlists. The report of a run is written to `build/signoff/NAME/report.json`.

Each configuration includes a locked specification file, which holds the corners and the limits. These files are copies of the lock and are never edited.

| Configuration              | Locked specification                 | Scope |
|----------------------------|--------------------------------------|-------|
| `signoff/primitives.toml`  | `signoff/primitives.limits.toml`     | every primitive as a cell of its own |
| `signoff/comparator.toml`  | `signoff/comparator.limits.toml`     | the comparator and its benches, at schematic level until its layout exists |

The last line of `signoff run` gives the verdict, as listed below. Only a last line `SIGNOFF PASS` is signed off.

| Last line        | Meaning |
|------------------|---------|
| `SIGNOFF PASS`   | every check passed or had nothing to judge |
| `SIGNOFF OPEN`   | open items remain, and every failure stands on `signoff/pending` |
| `SIGNOFF FAIL`   | a check failed that is not on `signoff/pending` |
| `SIGNOFF ERROR`  | the configuration could not be read |

A row marked stretch in the specification is measured and printed, and gates nothing. Checks that `signoff` does not judge are the project's own work and run in `make test`. The parts of the specification not built yet, and every figure not yet met, stand on `signoff/pending`, which `make test` prints.

## 3 Folders

The folders follow the views, as given in the table below.

| Folder             | Contents |
|--------------------|----------|
| `spice/`           | SPICE schematics, one per cell |
| `mag/`             | Magic Tcl build script for each cell |
| `mag/lib/`         | the primitive generators |
| `benches/`         | ngspice testbenches and their post-processing scripts |
| `signoff/`         | sign-off configurations, locked specification files and `pending` |
| `checks/`          | layout checks of the project, such as the guard-ring check |
| `tests/`           | tests of the project's code |
| `tests/cases/`     | test inputs written by the project |
| `tests/fixtures/`  | test inputs taken from elsewhere |
| `tests/faults/`    | deliberate test bugs, each a patch applied to a copy |
| `rtl/`             | trim state machine and behavioural model |
| `lef/`             | LEF abstract written by Magic from the final layout |
| `doc/`             | datasheet, design review table and primitive guide |

## 4 Tools

The PDK is IHP SG13G2, installed as `ihp-sg13g2` under `$PDK_ROOT`. The tools below must be on PATH.

| Tool            | Use |
|-----------------|-----|
| Magic           | drawing layouts from the Tcl generators and writing LEF |
| KLayout         | the PDK's DRC deck, and the guard-ring check through the Python named by `$PYTHON_EXE`, which has the `klayout` module |
| netgen          | LVS |
| ngspice         | testbenches, with the trim search co-simulated through d_cosim |
| Verilator       | the trim state machine library built by `ngspice vlnggen` |
| Icarus Verilog  | stand-alone tests of the trim state machine |
| GNU make        | the build and the tests |
| Tcl (`tclsh`)   | build and test scripts |
| `signoff`       | sign-off of DRC, LVS, extraction and the specification rows |
