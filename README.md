# kiesel-tiles

kiesel-tiles is a Magic Tcl library of matched layout primitives for the SKY130 thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__cap_mim_m3_1`. Each primitive is a Tcl proc that draws one cell in the open Magic session from a parameter dict and writes the cell's SPICE subcircuit from the same parameters, never from the drawing, so LVS compares two independent descriptions. Devices are drawn by the library's own finger rows on Magic's thick-oxide layers. No device generator of the PDK is placed.

The library is proved on the front-end stage of a 10-bit, 10 MS/s pipeline ADC for detector video on a space payload: a fully differential 1.5-bit flip-around MDAC with a folded-cascode OTA, switched-capacitor common-mode feedback and two dynamic comparators. Every matched structure of the stage is placed by a primitive proc. Of the stage, only the OTA, the clock generator, the decision logic and the comparator exist, as schematics that meet their own rows at five corners (doc/ota.rst, doc/clock_and_decisions.rst, doc/comparator.rst). The stage itself exists as a schematic with its testbenches, which run outside CI; none of its rows is met in CI yet.

## Status

| Primitive | Cells | State |
|---|---|---|
| `guard_ring` | ring_p_small, ring_p_medium, ring_p_large, ring_n_small, ring_n_medium, ring_n_large | drawn, DRC and extraction in signoff; LVS is open on a tool row (below) |
| `differential_pair` | pair_n_w8, pair_n_w40, pair_n_w200, pair_p_w8, pair_p_w40, pair_p_w200 | DRC, LVS, extraction and the pair_offset row in signoff |
| `capacitor_array` | cap_pair_small, cap_binary, cap_stage, cap_pair_minimum | DRC, LVS, extraction and the capacitor_ratio row in signoff |
| `current_mirror` | mirror_n_fold, mirror_n_small, mirror_n_three, mirror_p_fold, mirror_p_small, mirror_p_three, mirror_p_taps, mirror_n_sink, mirror_n_long | DRC, LVS, extraction and the mirror_ratio row in signoff |
| `differential_route` | route_short, route_long, route_m3 | DRC, LVS, extraction and the route_imbalance row in signoff |
| `sampling_switch` | switch_* | see doc/primitives.rst |
| logic family | inverter_x1, inverter_x2, inverter_x4, nand2_x1, nand2_x2, nand2_x4, nor2_x1, nor2_x2, nor2_x4, sr_latch_x1, sr_latch_x2, sr_latch_x4 | DRC, LVS, extraction and the logic_function row in signoff |
| stage parts | the 24 parts of cells/stage_parts.tcl, drawn by the primitives above | DRC, LVS and extraction in signoff/primitives.toml |

| Stage cell | Source | State |
|---|---|---|
| `ota` | schematics/ota.spice, parts in cells/stage_parts.tcl | its six own rows met on the schematic at five corners in signoff/mdac.toml; not drawn yet |
| `clock_phases` | schematics/clock_phases.spice, cells of the logic family | its three own rows met on the schematic at five corners in signoff/mdac.toml; not drawn yet |
| `decision_logic` | schematics/decision_logic.spice, cells of the logic family | its two own rows met on the schematic at five corners in signoff/mdac.toml; not drawn yet |
| `comparator` | schematics/comparator.spice, parts in cells/stage_parts.tcl and cells of the logic family | its four locked rows and its own ready order row met on the schematic only, in signoff/mdac.toml, and checks/comparator_offset.py in CI; its parts are drawn and match their subcircuits, but built from them it fails the threshold and offset rows; the cell is not drawn |
| `mdac_stage` | schematics/mdac_stage.spice and its next stage's load schematics/stage_load.spice, from the cells above and parts in cells/stage_parts.tcl | its testbenches (residue, conversion, loop gain, noise, start-up) and its two faults are in signoff/stage.toml, which CI does not run because one corner of one testbench costs 2 to 18 minutes of one core (doc/ci_budget.rst); the stage rows stay on signoff/pending; not drawn yet |

Every testbench also checks its own input. A post script fails the run when ngspice drops a netlist line or sets a source to zero, and each testbench measures what it expects to find (the tail current through a pair's loads, each capacitor bank against its kit units, each mirror's reference current, each route leg against its hand bounds, each switch's held capacitance, each logic output's load), held by own rows of the configuration (doc/primitives.rst, Testbench self-checks).

The OTA's testbenches are tested on a stand-in OTA of ideal elements whose figures are computed by hand. They deselect ngspice's fallback to a transient operating point, so a singular circuit fails the run in seconds (doc/primitives.rst, OTA testbenches).

signoff's LVS refuses a cell whose schematic holds no device, and a lone guard ring is one tap wire, so the rings' LVS items are open on a 'tool:' row of `signoff/pending`. `make test` stands in for them with checks/ring_nets.tcl, which extracts each ring with Magic and requires one net that carries the ring's port, and with checks/guard_rings.py (KLayout), which requires each ring cell's tap to be one closed ring. The same KLayout check requires a closed tap ring around every device of every pair, mirror, switch and logic cell. checks/comparator_offset.py holds each comparator's worst nominal trip-point error plus 3 sigma of its Monte Carlo samples to 50 mV, read from the mdac run's spec/values.csv (design review of the stage plan, R5). It is tested by `make test` on hand-written values, and CI runs it on the mdac run after signoff. The behavioural 10-bit pipeline (analysis/pipeline.py, doc/pipeline_model.rst) gives SNDR, THD and SFDR from a coherent FFT and DNL and INL from sine and ramp histograms. Its tests run in `make test`, and the conversion bench of the stage will call it as its post script. Everything else that is not met or not built yet is a row of `signoff/pending`, which CI prints. The figures of every cell are in doc/primitives.rst, with the run that made them.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into build/ and runs `signoff run` on each configuration |
| `make test` | builds the layouts, runs the guard ring check on every pair and mirror cell, and runs the project's own tests (tcltest under Magic, pytest under `$PYTHON_EXE`), ending with a line `N passed, N failed` |
| `make characterise` | outside CI, runs the behavioural pipeline's long records and writes their figures and PNG plots into build/characterise (doc/pipeline_model.rst) |
| `.ci/run` | installs what CI needs, runs `make test`, runs `signoff run` whole on signoff/primitives.toml and signoff/mdac.toml and prints `signoff/pending` |

A failing test that is kept as a known miss is named in `tests/misses` with its reason, and does not fail the run.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project builds: DRC on the PDK's KLayout deck and Magic's full rules, LVS in netgen, extraction, and every row of the specification at every corner on the extracted netlists. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. The specification's limits are copies of locked files (`signoff/*.limits.toml`) and are never edited.

## Tools

These are used where they lie on the machine and are not installed by the project: Magic 8.3, netgen (through `signoff`), ngspice, KLayout with its Python module (`$PYTHON_EXE`), the sky130A PDK under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Debian packages `tcl`, `tcllib`, `make`, `rsync`, `time` and `bc`, and pytest and numpy from PyPI into `$PYTHON_EXE`, and fails at once when one of the machine's tools is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| lib/ | the primitive library, Tcl package `kiesel` |
| cells/ | build scripts, the three sizes of each primitive and the parts of the stage's cells |
| schematics/ | hand-written SPICE of the stage's cells, assembled with their parts into build/stage/ |
| benches/ | ngspice testbenches of the specification's rows |
| checks/ | own layout checks, and the comparator offset check on signoff's values |
| analysis/ | Python studies and analyses: the behavioural 10-bit pipeline, its FFT figures and the sine and ramp histograms, the switch studies |
| signoff/ | signoff configurations, locked limits, pending list |
| tests/ | tcltest suites, tests/cases, tests/fixtures, tests/faults |
| doc/ | primitive notes, design review table, CI budget |

Built files go to build/, which is not committed.
