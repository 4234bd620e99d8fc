# galena-tank

galena-tank is a Python library of laygo2 layout primitives for RF work on IHP SG13G2. Its proving block is `lcvco`, a trimmable 2.4 GHz cross-coupled LC VCO whose spiral inductor we draw and model ourselves. The second block, `ringvco`, is a three-stage differential ring VCO for the same band, built from the same primitives (`doc/ringvco.rst`). Each block's only design input is its file of primitive parameters, `design/lcvco.yaml` and `design/ringvco.yaml`, and `make` turns them into layouts, schematic netlists and the other views.

## Set-up

On a fresh machine, from the repository's root:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && make
```

builds the layouts, schematic netlists, spiral model, our own extractions, the LEF abstract and the xschem symbol from `design/lcvco.yaml` into `build/`. `make veriloga` then adds the frequency tables and the Verilog-A model, and `make datasheet` the datasheet, which needs a finished `signoff run`. Finally

```
make check
```

builds the frequency tables and the Verilog-A model, runs the tests, our own layout checks and the calibration, then `signoff run signoff/lcvco.toml`, writes the datasheet and prints `signoff/pending`. `bash .ci/run` does both from a clean clone, as CI does. The commands in `doc/` call `.venv/bin/python`, which holds the package and its dependencies.

## Variant builds

Every step reads its design from `DESIGN` and writes into `BUILD`, which default to `design/lcvco.yaml` and `build`. A variant design is built, checked and signed off in a folder of its own, and the main build is left as it was:

```
make DESIGN=design/wide.yaml BUILD=build-wide
make check DESIGN=design/wide.yaml BUILD=build-wide
```

Every size in a design file must be one the layout draws exactly, because the schematic carries it as written. Widths and lengths lie on the 10 nm grid (the spiral's on 5 nm), and an rppd is drawn as bars of at most 11 um in pairs, so its length must be a whole number of 10 nm for each bar (`bias_length: 66` is six bars of 11 um). The loader refuses any other size with one `error:` line naming the file and the field, and writes nothing. It also refuses a spiral with more filaments along one axis than the spiral model solves (2,400), which for the 15 um line means more than 9 turns on the single stack or 10 on the strapped one.

The `pair_n` and `pair_p` sections take an optional `wiring`, `cross` where it is absent. `differential` puts each device's gates on an input of its own: the cell gets the ports `OUTP OUTN INP INN` before its rails, M1 (drain OUTP) takes INN and M2 (drain OUTN) INP, and the gates land on Metal2 bands of their own beyond the OUTP and OUTN bands, so the fingers must be at least 2.1 um wide (1.74 um for a cross-coupled pair). lcvco cross-couples its pairs and refuses a design that does not. `tests/cases/pair/ringvco.yaml` holds ringvco's pairs, a differential NMOS pair and a narrow cross-coupled PMOS pair.

Each Python step takes the folder as `--build` (`.venv/bin/python -m galena_tank.osc.tables --build build-wide`), and `signoff/lcvco.toml` names its files through the `build` entry of `[vars]`, so `make check` runs `signoff run signoff/lcvco.toml -D build=build-wide --out build-wide/signoff/lcvco`. The tests read the folder from `BUILD`, which the Makefile exports. `make characterise` runs every study into `build-wide/characterise` in the same way.

## Tools

The project needs these on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |
| KLayout and its Python module | writing GDS, the kit's DRC and LVS decks |
| Magic and Netgen | extraction and LVS inside `signoff` |
| ngspice | benches, and the behavioural model through OSDI |
| xschem | the symbol's testbench, netlisted in batch mode by the tests, which fail where xschem is missing |
| OpenVAF (`openvaf`) | compiling the Verilog-A model to `build/va/lcvco.osdi`; `make veriloga` stops with an error naming OpenVAF where it is missing |
| Python 3.11 with the packages in `pyproject.toml` | the generators, netlister and models |

Only a run of `signoff run signoff/lcvco.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is never empty while a figure is unmet or a part is unbuilt.

## Make targets

| Target | Output |
|---|---|
| `make` (the default goal, `make all`) | GDS, netlists, spiral model, extractions, LEF and symbol |
| `make gds` | `build/gds/CELL.gds` for every cell |
| `make netlist` | `build/netlist/CELL.spice`, the schematics used by LVS |
| `make model` | `build/model/inductor2.lib`, the spiral's shunt branches, `build/model/spiral.s2p` and plots of Q and L, and the same for the strapped cell in `build/model/strapped` |
| `make pex` | `build/pex/spiral.spice` and `build/pex/spiral_strapped.spice`, our own extractions of the two spiral cells, and `build/merged/CELL.spice`, our merged extraction of `lcvco_core` and `lcvco` |
| `make tables` | `build/calibration/tables/CORNER.csv`, frequency against code and VTUNE at every corner of the specification from VTUNE ramps on `build/merged/lcvco.spice`, and `swing.csv`, the start-up bench's swing at each corner |
| `make veriloga` | `build/va/lcvco.va`, the behavioural model written from the tables, and `build/va/lcvco.osdi`, compiled by OpenVAF |
| `make calibrate` | `build/calibration/calibration.md`, the code for 2.4 GHz at each corner by binary search on the tables, with that code run again over VTUNE at transistor level |
| `make lef` | `build/lef/lcvco.lef`, the block's LEF abstract with a pin on each port's labelled metal and every other metal as obstruction |
| `make symbol` | `build/xschem/lcvco.sym`, the xschem symbol of lcvco, which includes `build/netlist/lcvco.spice` |
| `make datasheet` | `build/doc/datasheet.md` and its plots, from signoff's last run, the frequency tables and the spiral bench |
| `make test` | pytest (the model's test needs `make veriloga` first) |
| `make checks` | our own layout checks (latch-up, wide-line spacing, guard rings) on every built GDS |
| `make characterise` | the tank studies of `doc/tank.rst`, the tail study of `doc/tail.rst`, the cost study and the tuning window study of `doc/cost.rst`, the block study, hand figures and time-step study of `doc/lcvco.rst`, the ramp study of `doc/calibration.rst`, the corner crossings of `doc/crossings.rst` and the phase noise at every corner of `doc/pnoise.rst`, into `build/characterise/`, then `make veriloga calibrate` |
| `make ringvco` | `build/ringvco/gds/CELL.gds` and `build/ringvco/netlist/CELL.spice` for every cell of `design/ringvco.yaml` (part of `make`) |
| `make ring-checks` | our own layout checks on every cell of ringvco |
| `make check` | `make veriloga`, `make test`, `make checks`, `make calibrate`, `signoff run signoff/lcvco.toml`, `make ring-checks`, `signoff run signoff/ringvco.toml --only lock,drc,lvs,pex`, `make datasheet`, then the pending list |

## Cells

| lcvco's cell | ringvco's cell | Primitive | Drawn with |
|---|---|---|---|
| `spiral` | none | spiral inductor | laygo2 |
| `spiral_strapped` | none | the same spiral with TopMetal1 strapped under its turns and a TopMetal1 underpass, signed off for comparison and used by no block | laygo2 |
| `ring_sub`, `ring_nwell` | `ringvco_ring_sub`, `ringvco_ring_nwell` | guard rings | laygo2 |
| `pair_n`, `pair_p` | `ringvco_pair_n`, `ringvco_pair_p` | cross-coupled pairs, or differential pairs with `wiring: differential` | laygo2 |
| `cap_bank` | none | 4-bit binary-weighted cap_cmim bank with NMOS switches, rppd bias and bit inverters, in one row or in two with the lower turned over | laygo2 |
| `varactor` | `ringvco_varactor` | sg13_lv_nmos varactor pair | laygo2 |
| `tail_mirror` | `ringvco_tail_mirror` | common-centroid NMOS tail mirror with its rppd reference, PMOS switch, EN inverter and gate pulldown, or with binary-weighted output slices and without the reference (Tail mirror, Binary slices) | laygo2 |
| none | `ringvco_load` | a ring stage's rppd loads, a fixed one and four binary slices on each side, each slice switched off at its VDD end by a PMOS when its bit is set | laygo2 |
| none | `ringvco_bias` | the ring's rppd reference with its PMOS enable switch, EN inverter and pulldown, and for each bit an inverter, a pass switch from BIAS to its gate line and a pulldown | laygo2 |
| `lcvco_core` | none | the pairs, tail mirror, varactor and bank placed on the spiral's axis, with the tank trunks, tail straps and supplies | laygo2 instances, wires as laygo2 rectangles placed by the generator (no laygo2 router) |
| `lcvco` | none | the spiral beside `lcvco_core`, with the leads mirrored about the axis | laygo2 instances and rectangles |
| none | `ringvco_ring_stage` | one stage of ringvco: the differential NMOS pair, the narrow cross-coupled PMOS pair, the varactor pair, the switched loads and the stage's tail mirror, with its own tank nodes joined | laygo2 instances and rectangles |
| none | `ringvco` | the bias cell beside three `ringvco_ring_stage` cells in a row, with the ring's lines on Metal4 between the stages' device rows and loads | laygo2 instances and rectangles |

Every cell of ringvco below its top, in the GDS and in the schematic netlists, is named `ringvco_` followed by the name its generator gives it, subcells included (`ringvco_varactor_ring`, `ringvco_tail_mirror_ring_array`, `ringvco_bias_ring_n` and the rest). The names come from `src/galena_tank/ringvco/cells.py`, which the GDS writer and the netlister both apply, and `make ringvco` and `python -m galena_tank.build` take the ring's cells by these names. The two builds therefore read into one GDS library or one netlist, each block with its own drawing of a primitive. `tests/test_cell_names.py` fails when a name is drawn or defined differently by any two files of the two build folders, and when a block's top cell changes on being read into one layout with the other's.

Besides its GDS, schematic netlist and extraction, `lcvco` has the views a user of the block places and simulates it with: the LEF abstract (`make lef`), the xschem symbol (`make symbol`), the Verilog-A model compiled for ngspice (`make veriloga`) and the datasheet (`make datasheet`).

Every cell is built from laygo2 objects, and `src/galena_tank/tech/export.py` writes them to GDS through klayout.db, because laygo2's own GDS writer needs gdspy and drops instance transforms.

## Adding an oscillator

Every oscillator here has the ports VDD, VSS, EN, VTUNE, B0 to B3, OUTP and OUTN, and the code in `src/galena_tank/osc/` measures any of them. A block describes itself to that code in `src/galena_tank/NAME/description.py`, whose `BLOCK` holds these fields:

| Field | Meaning | lcvco | ringvco |
|---|---|---|---|
| `name` | cell and Verilog-A module | `lcvco` | `ringvco` |
| `limits` | specification with the corners | `signoff/lcvco.limits.toml` | `signoff/ringvco.limits.toml` |
| `netlist` | netlist run by our own benches, in the build folder | `merged/lcvco.spice` | `signoff/ringvco/netlists/ringvco.spice`, signoff's extraction |
| `includes` | model files the netlist needs, in the build folder | `model/inductor2.lib` | none |
| `tank` | differential capacitance across OUTP and OUTN, which sizes the phase-noise bench's kick | 1.8 pF | 40 fF |
| `benches` | folder of the block's benches | `bench/lcvco` | `bench/ringvco` |
| `centre_code` | code of `f_center_ghz`, the calibration's VTUNE and the phase noise | 7 | 7 |
| `target_hz` | calibration target and noise frequency | 2.4 GHz | 2.4 GHz |

A new block then needs its design file, its assembly and this description under `src/galena_tank/NAME/`, its benches in `bench/NAME/` and `signoff/NAME.toml`. Its `tune.sp` and `startup.sp` hold the sources, loads, kick and settings (`tune_tank`, `tune_floor`, `tune_settle`, `tune_rises`, and `startup_first`, `startup_window`, `startup_step` for the start-up bench's early stop) and include the shared control sections of `bench/osc/` through `$ROOT`, which signoff and our own runs both resolve. Its `tune_table.sp` is filled in by `galena_tank.osc.tables`. The post scripts and the phase-noise command take `--block NAME`, as do the tables, the calibration, the Verilog-A writer and the model check:

    .venv/bin/python -m galena_tank.osc.tables --block lcvco --jobs 2 --out build/calibration/tables

## Layout of the repository

| Path | Contents |
|---|---|
| `design/lcvco.yaml`, `design/ringvco.yaml` | primitive parameters of each block |
| `src/galena_tank/tech/` | SG13G2 layers, rules, laygo2 templates and grids, GDS writer |
| `src/galena_tank/primitives/` | one generator for each primitive |
| `src/galena_tank/inductor/` | spiral geometry, recognition and model |
| `src/galena_tank/views/` | LEF, xschem symbol and datasheet writers |
| `src/galena_tank/netlist.py` | schematic netlists, written apart from the layout generators |
| `src/galena_tank/checks/` | own layout checks, in KLayout Python |
| `src/galena_tank/osc/` | what every oscillator shares: start-up and tuning post scripts, phase-noise bench, frequency tables, calibration, Verilog-A model and the ngspice runs behind them |
| `src/galena_tank/lcvco/` | lcvco's description, its assembly and its own studies |
| `src/galena_tank/ringvco/` | ringvco's description, its assembly and its cell names |
| `src/galena_tank/merged.py` | our merged extraction, parallel fingers as one device |
| `bench/osc/` | control sections shared by every oscillator's tuning and start-up benches |
| `bench/lcvco/`, `bench/ringvco/` | each block's benches |
| `signoff/` | `lcvco.toml`, `ringvco.toml`, the locked `*.limits.toml` and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and outside files in `tests/fixtures/` |
| `doc/` | design notes |
