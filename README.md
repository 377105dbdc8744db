# Boxa

Boxa is a library of add-on arithmetic cells for SKY130's sky130_fd_sc_hd. Its cells sit in the kit's rows, abut the kit's cells in either flip and are placed between the kit's own tap cells. The central cell is a gate-diffusion-input (GDI) full adder rebuilt for SKY130, with every nfet body on VNB and every pfet body on VPB; the goal is least area, with delay and energy reported beside the kit's counterpart cells.

Each cell is written twice. An Hdl21 module (`cells/CELL/schematic.py`) is the LVS schematic, and a stick grid (`cells/CELL/CELL.stick`) is turned into the layout by the project's own converter. The pin table `cells/CELL/cell.toml` holds pins, functions, the device records and the stated swing of the internal GDI nodes, and every other view is generated from these three sources.

## 1. Cells

The cells built so far are listed below with their kit counterpart and the locked area bound.

| Cell        | Function                  | Transistors | Width (sites) | Bound (sites) | Kit counterpart    |
|-------------|---------------------------|-------------|---------------|---------------|--------------------|
| boxa_xnx2_1 | X = A ^ B, XN = !(A ^ B)  | 16          | 12            | 14            | xor2_1 + xnor2_1   |
| boxa_fa_1   | SUM = A ^ B ^ CIN, COUT = AB + CIN(A ^ B) | 26 | 21 | 16      | fa_1               |

In boxa_xnx2_1 the XOR node `xr` is driven by two GDI cells, one with its gates on A and one on its inverse, so a pfet and an nfet pass every level and the node swings from rail to rail with no restorer. Both GDI sources are internal nodes from the B inverter and buffer (`bn`, `bb`), so each input pin drives gates only. An inverter makes `xnr` from `xr`, and two output inverters drive X and XN. The schematic study that chose this stage over a latch is `doc/gdi_stage.rst`. The two GDI columns sit side by side with their gates crossed, A on one pfet and one nfet and `an` on the other two, so the source slots hold the same net in both rows. A is carried from one column's nfet to the other column's pfet by a Z-shaped poly jog through the `xr` slot, which is widened to 0.84 um for it, and `bb` takes a widened slot too. The hand-written placement is `cells/boxa_xnx2_1/boxa_xnx2_1.place`, and its li1 and met1 rows are filled by `tools/route.py`, which keeps a free landing for the router's via on every pin (section 2). The cell is 12 sites wide, which misses the 10-site aim by two sites. No wiring exists for the narrower placements in `cells/boxa_xnx2_1/narrower/` (`make route-study`), and both misses are listed in `signoff/pending` with their reasons.

boxa_fa_1, the GDI full adder, makes `xr` and `xnr` as boxa_xnx2_1 does, and its second stage makes the inverses of SUM and COUT from two GDI cells each, `sumn = CIN ? xr : xnr` with gates on CIN and its inverse and `coutn = xr ? cn : an` with gates on `xr` and `xnr`. Output inverters drive SUM and COUT. It has 26 transistors, a GDI core of 14 and 12 that SKY130 adds, against the 24 of the GDI full adder paper (section III), and is the stage `fa_tg` of the GDI stage study (section 6). Each of its three GDI pairs is drawn with the same nets in both rows and its gates crossed by a Z jog, so one diffusion break serves the whole cell. The jogs' gate contacts widen the slots beside them, and the cell is 21 sites wide: five sites over the 16-site bound of fa_1 and eight over the 13-site aim. Its devices are all at the minimum width. The placement is `cells/boxa_fa_1/boxa_fa_1.place`, wired by `tools/route.py`; section 6.5 of the stage study gives the slot rules, the narrower placements of `cells/boxa_fa_1/narrower/` that have no wiring, and the sign-off of the drawn cell. It passes every sign-off item but its area and the two settle rows, and the misses stand in `signoff/pending`. With B and CIN low, a rising A makes COUT pulse to the rail, because the carry pair's source `an` moves one inverter ahead of `xnr`, and the pulse ends after every A to COUT arc of the Liberty (the settle bench, section 4). The stage study (section 6) chose `fa_tg_pair_bn` for the repair, which switches `xnr` by its own GDI cells and takes `bn` as the carry source, but no wiring of it has been found in the stick format yet (section 6.6 of the study). The planted fault fa_xnor_cut cuts its `xnr` node on the load side and is caught by the logic check.

## 2. Tools

Sign-off uses the `signoff` command of the machine, which the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The flow also calls Magic, Netgen, KLayout, ngspice, OpenSTA, OpenROAD, Yosys and Icarus Verilog from the machine image, the kit in `$PDK_ROOT/sky130A`, and the sky130hd platform files of the flow in `$FLOW_HOME` (technology LEF and `make_tracks.tcl`). Python is 3.11, and the Makefile calls it as `python3.11` whatever `python3` is on the PATH. Hdl21 and sky130-hdl21 are installed from PyPI into a venv of their own (`build/venv-hdl21`), because the project's own venv (`.venv`) does not need them. The wiring search `tools/route.py` uses python-sat, pinned in the `route` extra of `pyproject.toml`, which `make` installs into `.venv`.

A cell is of use in a block only where OpenROAD's router reaches its pins. `python -m boxa.pin_access CELL` (`make pin-access`) places the cell in R0 and MX in a one-row design made from the platform's technology LEF, its `make_tracks.tcl` and the cell's LEF, runs OpenROAD's `pin_access` and names every signal pin without an access point. The LEF writes every li1 and met1 shape of a signal pin's net in its port and every mcon cut of the cell as an obstruction. Both drawn cells pass in both orientations, and `make check` runs it on both. The converter refuses dead metal: every li1 and met1 entry must lie on a path between two contacts of its net, except the li1 of a signal pin, where the router lands, and the search drops such entries before it writes a stick. The plan's rule that met1 straps sit on the router's met1 tracks with two tracks free across the cell is not met yet and is listed in `signoff/pending`.

## 3. Commands

The library is built and checked with the first two commands below. The others remake the committed report, the figures of the stage study and the routing results of the narrower boxa_xnx2_1 placements.

| Command       | What it does                                                                                     |
|---------------|--------------------------------------------------------------------------------------------------|
| `make`        | installs `.venv` and `build/venv-hdl21`, builds every view and bench deck of every cell, characterises the drawn cells and refreshes the committed LEF, CDL, Verilog, Liberty and decks |
| `make check`  | rebuilds every view from source into `build/`, characterises, runs the unit tests and runs `signoff run signoff/boxa.toml` whole; it fails when sign-off fails |
| `make report` | runs the comparison bench of every cell with kit counterparts at tt and ss through `signoff sim` and writes `reports/kit_comparison.md` |
| `make study`  | runs the stage study of `doc/gdi_stage.rst` on the candidate schematics and on the extracted cell and kit pair, and the full adder study on its candidate schematics, and prints their tables |
| `make route-study` | runs `tools/route.py` on every placement in `cells/*/narrower/` and prints, for each, exit 0 (routed) or 2 (no wiring exists) |
| `make pin-access` | runs OpenROAD's pin access on every drawn cell's LEF in R0 and MX and fails on a pin without an access point |

## 4. Views

The views of each cell and their sources are given below. GDS, Magic views and extraction output stay under `build/` and are never committed. A cell table without a stick gets only its CDL and bench decks.

| View              | Source                   | Generator                                | Committed in |
|-------------------|--------------------------|------------------------------------------|--------------|
| Stick wiring rows | `CELL.place`             | `python tools/route.py CELL cells/CELL/CELL.place --out cells/CELL/CELL.stick` | yes (`CELL.stick`) |
| GDS, Magic .mag   | `CELL.stick`             | `python -m boxa layout`, then Magic      | no           |
| CDL               | `schematic.py`           | `python -m boxa.cdl` in `build/venv-hdl21` | `cdl/`     |
| LEF               | GDS                      | `python -m boxa lef`                     | `lef/`       |
| Extracted netlist | GDS                      | `signoff extract signoff/boxa.toml CELL` | no           |
| Tables tt and ss  | extracted netlist        | `python -m boxa characterise`            | no           |
| Liberty tt and ss | `cell.toml`, LEF, tables | `python -m boxa liberty`                 | `lib/`       |
| Verilog           | `cell.toml`, tt Liberty  | `python -m boxa verilog`                 | `verilog/`   |
| Truth bench deck  | `cell.toml`              | `python -m boxa truth`                   | `benches/`   |
| Comparison deck   | `cell.toml`              | `python -m boxa compare`                 | `benches/`   |
| Settle deck       | `cell.toml`              | `python -m boxa settle`                  | `benches/`   |

The decks run under signoff on the extracted netlists. The truth bench drives every ordered pair of different input vectors in one transient, and its post step (`python -m boxa truth CELL --figures`) prints errors, settle_ns, static_na, the lowest high and highest low of each stated node, the number of holds simulated (the first vector included) and the seconds of analysis per hold. The comparison bench drives every single-input edge in every side state into the Boxa cell and its kit counterparts at the kit's index-2 transition and load, and its post step (`python -m boxa compare CELL --post`) prints the worst delay and the energy per input edge of both, and the kit cell's delay against the kit's own Liberty.

The settle bench of boxa_fa_1 drives each input from a kit buf_1 (fed by a 40 ps ramp) through every single-input edge in every side state, into one copy of the cell with 0.5 fF on each output and one with a kit inv_1 on each output. Its post step (`python -m boxa settle CELL --figures`) takes, for each edge and output, the last 50% crossing after the input's own, whether the output must switch or hold, over the latest arc from that input to that output in the corner's Liberty at the measured transition and load (the inv_1's charge over the swing). A pulse on an output that must hold therefore counts, and the rows `settle_arc_cap_fa_1` and `settle_arc_inv_fa_1` bound the worst ratio of each copy at 1.05 at tt and ss. `tests/test_settle_sim.py` checks the reference at one point: the latest A to COUT arc that the post step reads from the tt Liberty at a grid transition and 0.5 fF must lie within 5% of a separate ngspice run of that arc on the extracted netlist.

The stick format and the wiring search are described in `doc/stick_format.rst`, and the project's table of design review findings is `doc/design_review.rst`. A stick without a placement is its own source. A stick with one is written by the search, which says so in its header. The committed sticks are the search's own output from the committed placements, written by the search as committed at e6dc734: boxa_xnx2_1's in 6.9 s and boxa_fa_1's in 505.2 s on one core (`python tools/route.py CELL cells/CELL/CELL.place --out cells/CELL/CELL.stick --shrink 0`).

## 5. Characterisation

The Liberty of each drawn cell is measured by `python -m boxa characterise` on the netlist that `signoff extract` writes, with the kit's combined models, so the tables describe the same netlist that signoff's arcs check simulates again. Each cell and corner runs in one ngspice session fed through a pipe, in its own folder under `build/char/`. Loads and input ramps change with `alter`, and one transient carries the input's rise and then its fall. The settings follow the kit's Liberty, as listed below.

| Setting           | Value                                                                 |
|-------------------|-----------------------------------------------------------------------|
| Corners           | tt (1.80 V, 25 C) and ss (1.60 V, 100 C)                              |
| Delay             | 50% of the supply on input and output, straight input ramp            |
| Transition        | 20% to 80%                                                            |
| Grid              | 7 transitions from 0.01 ns to 1.5 ns by 7 loads from 0.5 fF to max_capacitance |
| max_capacitance   | the load at which the output transition reaches 1.5 ns at a 1.5 ns input, fitted through 10 fF and 50 fF |
| Pin capacitance   | charge over the swing at a 53 ps ramp, mean over the side states      |
| Leakage           | power from VPWR, VPB and every input held high, in each input state and as the mean |
| Internal power    | energy from VPWR and VPB, less leakage and, on a rising output, less the load's C V^2. Each output's arc holds the whole edge's energy, so a power tool that adds both outputs counts an edge that switches both of them twice. |

Each arc is written as one timing group and one internal_power group for every side state in which the input moves the output, with a `when` that names that state alone. Every such state is swept over the whole grid, and each entry is that state's own delay, transition or energy at that point, so OpenSTA applies each table to the one state that it describes. The Liberty writer refuses a `when` that is not a single side state. A run that exits non-zero, prints no value, gives one that is not a finite number or leaves an output unsettled stops the step, and no Liberty is written. The Verilog models carry a specify path for each timing group, with the rise and fall delays at index 2 of both axes of the tt tables.

The largest time step of a transient is 5 ps or a 400th of the hold, whichever is larger. ngspice can keep that step through a fast output edge within a slow input ramp, and under Gear integration the edge then reads a few ps long, so an output edge shorter than six largest steps gets time points forced onto it by a flat marker source, whose 24 corners span a window around the edge. Each row is swept from the largest load down, and each window is placed from the point before it, with the corners an eighth of that point's transition apart. A point whose edge lies outside its window, or whose corners are more than a quarter of its own transition apart, is run again with the window centred on the edge that it gave. The settings of the step are listed below.

| Setting                | Value                                                        |
|------------------------|--------------------------------------------------------------|
| Largest step           | 5 ps or a 400th of the hold                                  |
| Edge that gets marks   | 20% to 80% time under 6 largest steps                        |
| Marks on an edge       | 24 corners, an eighth of the neighbouring point's transition apart, from 1.8 transitions ahead of its 50% crossing |
| Run again              | edge outside its window, or corners over a quarter of its own transition apart |

Four separate decks check the tables. `tests/test_char_sim.py` simulates boxa_xnx2_1's A to X arc with B high at index 2 of the grid, where the rise and fall differ by a third, and holds both delays to 3% of the committed tt Liberty; it also drives X at its max_capacitance and finds the slower output transition within 3% of 1.5 ns. `tests/test_char_states_sim.py` simulates every side state that each `when` of boxa_fa_1 covers at the grid's four corners and middle at tt, with each output at its own grid's load. Each transition entry must lie within 5% or 2 ps of the largest over those states, and each delay entry within 5% or 2 ps of the slowest. `tests/test_char_step_sim.py` runs boxa_xnx2_1 at 1.5 ns and 0.5 fF at tt with a largest step of 2 ps and holds each transition entry at that point to it, within 5% or 2 ps. The comparison bench agrees with the Liberty at its own point, as the table below shows (`reports/kit_comparison.md`, `make report` at commit c1de395, which gave the same figures as at e6dc734).

| Cell        | Corner | Worst delay in Liberty (ps) | Worst delay in the bench (ps) |
|-------------|--------|-----------------------------|-------------------------------|
| boxa_fa_1   | tt     | 724.3                       | 723.9                         |
| boxa_fa_1   | ss     | 1316.9                      | 1316.4                        |
| boxa_xnx2_1 | tt     | 333.0                       | 329.7                         |
| boxa_xnx2_1 | ss     | 565.4                       | 559.9                         |

## 6. Flow Times

The minutes of each CI step are given below, as printed by `bash .ci/run` on a clean clone of commit 5766e0b with a copy of `shared/` beside it. The run had an empty HOME, a PATH whose `python3` is Debian's 3.13 (`/usr/local/bin:/usr/bin:/bin`), and was held to two cores by `taskset -c 0,1` on an 8-core machine. It ended with `SIGNOFF OPEN`, every failing item on the pending list, and 746 unit tests passed. The plan's budget is 60 minutes on 2 cores.

| Step                                   | Minutes |
|----------------------------------------|---------|
| Install (apt packages)                 | 0.1     |
| venv (`.venv`, `build/venv-hdl21`)     | 1.1     |
| Rebuild of layout, LEF and CDL         | 0.1     |
| Pin access (OpenROAD, both cells)      | 0.2     |
| Extraction and characterisation        | 7.5     |
| Unit tests                             | 2.4     |
| signoff run, whole                     | 4.8     |
| Total                                  | 16.2    |

In the CI run of 070372c the characteriser ran 2,570 transients at 0.319 s each on two workers, as it printed, in 7.7 minutes, in that of bc909f2 the same count at 0.252 s each in 6.0 minutes, and in that of 5766e0b the same count at 0.306 s each in 7.5 minutes. They are counted per corner below against the plan's budget for release 0.1, which holds four cells.

| Cell        | Sweeps | Probe runs | Limit and pin runs | Transients |
|-------------|--------|------------|--------------------|------------|
| boxa_xnx2_1 | 8      | 0          | 8                  | 400        |
| boxa_fa_1   | 18     | 0          | 16                 | 898        |
| Together    | 26     | 0          | 24                 | 1,298      |
| Budget, release 0.1 | 38 | 44      |                    | 1,906      |

At the measured 0.319 s a transient, release 0.3's 6,950 transients a corner at 7 x 7 (the architecture, section 5) would take 37.0 minutes on 2 cores for tt and ss, and its 3,780 at 5 x 5 would take 20.1 minutes. Both are over the 17 minutes of the plan's budget, which assumed 0.15 s a transient, and the projection is listed in `signoff/pending`.

In that run the truth benches ran at eight conditions each (tt and ss at -40 C, 25 C and 100 C, sf and fs at 25 C), the comparison bench of each cell ran once at each of the four corners, and the fa_xnor_cut fault was planted, rebuilt with `make views CELL=boxa_fa_1` and caught by logic:boxa_fa_1 in 20 s. The wiring search is not part of CI; its own tests route and refuse small placements among the unit tests.
