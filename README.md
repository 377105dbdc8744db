# Boxa

Boxa is a library of add-on arithmetic cells for SKY130's sky130_fd_sc_hd. Its cells sit in the kit's rows, abut the kit's cells in either flip and are placed between the kit's own tap cells. The central cell is a gate-diffusion-input (GDI) full adder rebuilt for SKY130, with every nfet body on VNB and every pfet body on VPB; the goal is least area, with delay and energy reported beside the kit's counterpart cells.

Each cell is written twice. An Hdl21 module (`cells/CELL/schematic.py`) is the LVS schematic, and a stick grid (`cells/CELL/CELL.stick`) is turned into the layout by the project's own converter. The pin table `cells/CELL/cell.toml` holds pins, functions, the device records and the stated swing of the internal GDI nodes, and every other view is generated from these three sources.

## 1. Cells

The cells built so far are listed below with their kit counterpart and the locked area bound.

| Cell        | Function                  | Transistors | Width (sites) | Bound (sites) | Kit counterpart    |
|-------------|---------------------------|-------------|---------------|---------------|--------------------|
| boxa_xnx2_1 | X = A ^ B, XN = !(A ^ B)  | 16          | 12            | 14            | xor2_1 + xnor2_1   |
| boxa_fa_1   | SUM = A ^ B ^ CIN, COUT = AB + CIN(A ^ B) | 26 | 21 | 16      | fa_1               |

In boxa_xnx2_1 the XOR node `xr` is driven by two GDI cells, one with its gates on A and one on its inverse, so a pfet and an nfet pass every level and the node swings from rail to rail with no restorer. Both GDI sources are internal nodes from the B inverter and buffer (`bn`, `bb`), so each input pin drives gates only. An inverter makes `xnr` from `xr`, and two output inverters drive X and XN. The schematic study that chose this stage over a latch is `doc/gdi_stage.rst`. The two GDI columns sit side by side with their gates crossed, A on one pfet and one nfet and `an` on the other two, so the source slots hold the same net in both rows. A is carried from one column's nfet to the other column's pfet by a Z-shaped poly jog through the `xr` slot, which is widened to 0.84 um for it, and `bb` takes a widened slot too. The hand-written placement is `cells/boxa_xnx2_1/boxa_xnx2_1.place`, and its li1 and met1 rows are filled by `tools/route.py`. The cell is 12 sites wide, which misses the 10-site aim by two sites. No wiring exists for the narrower placements in `cells/boxa_xnx2_1/narrower/` (`make route-study`), and both misses are listed in `signoff/pending` with their reasons.

boxa_fa_1, the GDI full adder, makes `xr` and `xnr` as boxa_xnx2_1 does, and its second stage makes the inverses of SUM and COUT from two GDI cells each, `sumn = CIN ? xr : xnr` with gates on CIN and its inverse and `coutn = xr ? cn : an` with gates on `xr` and `xnr`. Output inverters drive SUM and COUT. It has 26 transistors, a GDI core of 14 and 12 that SKY130 adds, against the 24 of the GDI full adder paper (section III); section 6 of the GDI stage study chose it at 15 conditions. Each of its three GDI pairs is drawn with the same nets in both rows and its gates crossed by a Z jog, so one diffusion break serves the whole cell. The jogs' gate contacts widen the slots beside them, and the cell is 21 sites wide: five sites over the 16-site bound of fa_1 and eight over the 13-site aim. Its devices are all at the minimum width. The placement is `cells/boxa_fa_1/boxa_fa_1.place`, wired by `tools/route.py`; section 6.5 of the stage study gives the slot rules, the narrower placements of `cells/boxa_fa_1/narrower/` that have no wiring, and the sign-off of the drawn cell. It passes every sign-off item but its area and the Liberty and arcs items that wait for the characteriser, and the misses stand in `signoff/pending`. The planted fault fa_xnor_cut cuts its `xnr` node on the load side and is caught by the logic check.

## 2. Tools

Sign-off uses the `signoff` command of the machine, which the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The flow also calls Magic, Netgen, KLayout, ngspice, OpenSTA, Yosys and Icarus Verilog from the machine image, and the kit in `$PDK_ROOT/sky130A`. Python is 3.11, and the Makefile calls it as `python3.11` whatever `python3` is on the PATH. Hdl21 and sky130-hdl21 are installed from PyPI into a venv of their own (`build/venv-hdl21`), because the project's own venv (`.venv`) does not need them. The wiring search `tools/route.py` uses python-sat, pinned in the `route` extra of `pyproject.toml`, which `make` installs into `.venv`.

## 3. Commands

The library is built and checked with the first two commands below. The others remake the committed report, the figures of the stage study and the routing results of the narrower boxa_xnx2_1 placements.

| Command       | What it does                                                                                     |
|---------------|--------------------------------------------------------------------------------------------------|
| `make`        | installs `.venv` and `build/venv-hdl21`, builds every view and bench deck of every cell and refreshes the committed LEF, CDL, Verilog, Liberty and decks |
| `make check`  | runs the unit tests, rebuilds every view from source into `build/` and runs `signoff run signoff/boxa.toml` whole; it fails when sign-off fails |
| `make report` | runs the comparison bench of every cell with kit counterparts at tt and ss through `signoff sim` and writes `reports/kit_comparison.md` |
| `make study`  | runs the stage study of `doc/gdi_stage.rst` on the candidate schematics and on the extracted cell and kit pair, and the full adder study on its candidate schematics, and prints their tables |
| `make route-study` | runs `tools/route.py` on every placement in `cells/*/narrower/` and prints, for each, exit 0 (routed) or 2 (no wiring exists) |

## 4. Views

The views of each cell and their sources are given below. GDS, Magic views and extraction output stay under `build/` and are never committed. A cell table without a stick gets only its CDL and bench decks.

| View              | Source                   | Generator                                | Committed in |
|-------------------|--------------------------|------------------------------------------|--------------|
| Stick wiring rows | `CELL.place`             | `python tools/route.py CELL cells/CELL/CELL.place --out cells/CELL/CELL.stick` | yes (`CELL.stick`) |
| GDS, Magic .mag   | `CELL.stick`             | `python -m boxa layout`, then Magic      | no           |
| CDL               | `schematic.py`           | `python -m boxa.cdl` in `build/venv-hdl21` | `cdl/`     |
| LEF               | GDS                      | `python -m boxa lef`                     | `lef/`       |
| Verilog           | `cell.toml`              | `python -m boxa verilog`                 | `verilog/`   |
| Liberty tt and ss | `cell.toml`, LEF         | `python -m boxa liberty`                 | `lib/`       |
| Truth bench deck  | `cell.toml`              | `python -m boxa truth`                   | `benches/`   |
| Comparison deck   | `cell.toml`              | `python -m boxa compare`                 | `benches/`   |

Both decks run under signoff on the extracted netlists. The truth bench drives every ordered pair of different input vectors in one transient, and its post step (`python -m boxa truth CELL --figures`) prints errors, settle_ns, static_na, the lowest high and highest low of each stated node, the number of holds simulated (the first vector included) and the seconds of analysis per hold. The comparison bench drives every single-input edge in every side state into the Boxa cell and its kit counterparts at the kit's index-2 transition and load, and its post step (`python -m boxa compare CELL --post`) prints the worst delay and the energy per input edge of both, and the kit cell's delay against the kit's own Liberty.

The Liberty is functional for now: it holds pins, functions and area, and no timing, capacitance, power or leakage until the characteriser measures them. The stick format and the wiring search are described in `doc/stick_format.rst`, and the project's table of design review findings is `doc/design_review.rst`. A stick without a placement is its own source. A stick with one is written by the search, which says so in its header; for boxa_xnx2_1 it took 143 s on one core (`python tools/route.py boxa_xnx2_1 cells/boxa_xnx2_1/boxa_xnx2_1.place --out cells/boxa_xnx2_1/boxa_xnx2_1.stick` at 700fdb7) and wrote the committed stick again unchanged.

## 5. Flow Times

The minutes of each CI step are given below, as printed by `bash .ci/run` on a clean clone of commit a5d9e1a with a copy of `shared/` beside it. The run had an empty HOME, a PATH whose `python3` is Debian's 3.13 (`/usr/local/bin:/usr/bin:/bin`), and was held to two cores by `taskset -c 0,1` on an 8-core machine. It ended with `SIGNOFF OPEN`, every failing item on the pending list, and 513 unit tests passed. The plan's budget is 60 minutes on 2 cores.

| Step                                   | Minutes |
|----------------------------------------|---------|
| Install (apt packages)                 | 0.1     |
| venv (`.venv`, `build/venv-hdl21`)     | 1.1     |
| Unit tests                             | 1.5     |
| Rebuild of every view                  | 0.1     |
| signoff run, whole                     | 4.4     |
| Total                                  | 7.1     |

In that run the truth benches ran at eight conditions each (tt and ss at -40 C, 25 C and 100 C, sf and fs at 25 C): boxa_xnx2_1's with 13 holds and 0.016 s to 0.021 s of analysis per hold, boxa_fa_1's with 57 holds and 0.029 s to 0.037 s per hold, as their post steps printed. The comparison bench of each cell ran once at each of the four corners, and the fa_xnor_cut fault was planted, rebuilt with `make views CELL=boxa_fa_1` and caught by logic:boxa_fa_1 in 19 s. The wiring search is not part of CI; its own tests route and refuse small placements among the unit tests.
