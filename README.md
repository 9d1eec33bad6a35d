# spl13hv

spl13hv is a standard-cell library of single-rail pass-transistor logic (SPL, also called LEAP) for the IHP SG13G2 process on its 3.3 V thick-oxide devices (`sg13_hv_nmos`, `sg13_hv_pmos`). Each logic cell is one SPL stage. Input pins drive transistor gates only, pass-transistor sources are fed from the rails or from inverters inside the cell, the pass network is NMOS only, and every output leaves through a swing-restoring inverter (version A of section 3.1 of *Single Ended Pass-Transistor Logic: A comparison with CMOS and CPL*). No pin sees a source or drain, so a driving cell's delay depends on capacitance alone, as static timing assumes.

## 1. Cells

The library holds the cells below. Areas come from the layouts and are reported by sign-off (figure `CELL.area_um2`).

| cell | function | width (sites) | area (um2) | devices |
|---|---|---|---|---|
| INV_RA_X1 | Y = !A | 10 | 20.16 | 7 |
| XOR2_X1 | Y = A ^ B | 14 | 28.22 | 11 |
| FA_X1 | S = A ^ B ^ CI, CO = MAJ(A, B, CI) | 32 | 64.51 | 25 |
| CMOS_XOR2_X1 | Y = A ^ B, static CMOS reference | 21 | 42.34 | 12 |
| CMOS_FA_X1 | as FA_X1, mirror adder reference | 28 | 56.45 | 28 |
| TAP | NWell and substrate ties, row endcap | 4 | 8.06 | 0 |
| FILL1 | filler | 1 | 2.02 | 0 |

The row template has its own site `spl13hv_site` (0.48 um by 4.20 um) and does not abut the kit's `sg13g2_stdcell` rows. Every row must start and end with TAP and have TAP at most every 30 um, because the cells are tapless and ThickGateOx, NWell and pSD rely on their neighbours. In a block the TAPs stand in aligned columns, one at each row end and one every TAP plus widest logic cell (36 sites, 17.28 um, with FA_X1), so that every gap holds any cell. The block flow sizes the core to a whole number of these pitches plus a TAP, and `adder4` is placed at 70 % core utilisation or more (logic cells over the core, TAPs and fillers excluded). The remaining cells of the first release are listed in `signoff/pending`.

## 2. Corners

Liberty is characterised at the specification's corners below, from the project's own ngspice runs on the netlists that `signoff extract` writes.

| corner | process | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_3p30V_25C | tt | 3.3 V | 25 C | `lib/spl13hv_typ_3p30V_25C.lib` |
| slow_3p00V_125C | ss | 3.0 V | 125 C | `lib/spl13hv_slow_3p00V_125C.lib` |

Every table has the input slews 0.05, 0.2, 0.5, 1.0, 1.5 and 2.0 ns (20 to 80 %) and the loads 1, 5, 10, 21, 42, 84 and 210 fF. While an arc is simulated, every output of the cell carries the table's load, so the tables of FA_X1 and CMOS_FA_X1 hold for equal loads on S and CO. `max_transition` is 2 ns. Each output's `max_capacitance` is the load at which its slowest transition, read from the written table, reaches 2 ns, so it differs between corners. Each edge is simulated until every node of the cell that an on channel ties to a rail or an input lies within 1 % of the supply of its DC level. Bilinear interpolation between grid points stays within 5 % or 10 ps of ngspice at the centre of every interval (section 11 of *spl13hv design review*).

## 3. Building and testing

The project needs a machine with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, KLayout with its Python module (`PYTHON_EXE`), ngspice, OpenROAD, OpenSTA, Yosys, Icarus Verilog, and `signoff`, the project's sign-off command. `make` installs the Python packages it uses (pytest, matplotlib) on its first run and checks that the tools are present.

| command | what it does |
|---|---|
| `make` | builds every view (netlists, GDS, LEF, extracted netlists, Liberty, Verilog) and the routed block `adder4` from source, in `build/` |
| `make cells` | builds the cell netlists, GDS, LEF and extracted netlists only |
| `make unit` | builds every view and runs the unit tests, several of which simulate or read the built views, on one pytest worker a core (pytest-xdist); each worker has its own temporary folder, and tests that run make in the tree take turns on a lock |
| `make check-rules` | holds every device of every schematic netlist to the rule table `spl/rules.py` (model, length, width step and range, pass device width, keeper size) |
| `make check-pins` | counts the on-grid Via2 access points of every signal pin in the cell LEF (at least two a pin) and runs OpenROAD's `pin_access` on the routed block, again after each pin it stops at, until it reaches every remaining pin; prints every miss as `CELL PIN reason` and the count |
| `make lvs-klayout` | runs the kit's KLayout LVS deck on every cell and on the merged block against their xschem netlists, and reads the comparison from each lvsdb, because the kit's runner exits 0 on a mismatch |
| `make check-block` | simulates the routed netlist of the block `adder4` (a 4-bit ripple adder of FA_X1 with an overflow flag V and a borrow flag, and the reference adder of CMOS_FA_X1 with its overflow flag VC, on the same operands) with the cells' Verilog models over all 512 vectors, and four vectors in ngspice on the netlists that `signoff extract` writes, at the typical corner |
| `make check-corners` | runs every logic cell's truth table on its extracted netlist with the kit's `mos_sf` and `mos_fs` models at 3.0 V, -40 C and 125 C: every single-input edge from every input state, 10 ns a state, 1 ns edges and 10 fF on each output; every output must lie within 10 % of its swing of the expected level at the end of each cycle (VDD, or the level that a pin's `levels` in `signoff/spl13hv.toml` give), and each miss is printed with the count |
| `make midpoints` | simulates the centre of every interval of every arc's delay and transition tables at both corners and compares it with the bilinear interpolation of the Liberty (5 % or 10 ps), and records the two worst intervals of each cell and corner in `tests/cases/midpoints/worst.json`, which the unit tests simulate again; it must be run again whenever a cell or the grid changes (about 10 minutes on 8 cores, not run in CI) |
| `make candidates` | writes the FA_X1 candidate schematics (`cells/FA_X1/candidates/`) and measures each on schematic netlists with wiring added as 0.64 times each node's device capacitance: `make check-rules`' rules, `make check-corners`' truth tables, power at fanouts 1, 4 and 10 on the power bench, and every arc's delay at 0.2 ns and 10 fF at the typical corner, then prints the table and the candidate of least fo4 power whose CI to CO delay and 4-bit ripple delay are no worse than step 3's (about 15 minutes on 8 cores, not run in CI) |
| `make keeper-margin` | widens each FA_X1 keeper in turn, in a copy of its extracted netlist at 1.00 um length, until FA_X1 stops evaluating at `mos_sf`, and prints the widest keeper that still works (a figure of the design review, not run in CI) |
| `make test` | runs everything CI runs: the build, the five checks above, the unit tests, `signoff run signoff/spl13hv.toml` and `make study` |
| `make power-bench` | writes the power testbenches `benches/power.sp` and `benches/power_driven.sp` from `spl/power.py`. The first has every logic cell at loads of 1, 4 and 10 INV_RA_X1 inputs behind 100 um of Metal2, inputs toggling at exactly half of the 10 ns cycle boundaries (seed 20261220) with 1 ns edges, for 2 us. The second has every logic cell at the fanout 4 load with each input pin driven by an INV_RA_X1 of its own from the complemented stimulus, so that heavier pins cost their driver power too, and measures cell and drivers on one supply. Sign-off runs both at the typical corner and records `power_CELL_foN` and `power_driven_CELL_fo4` |
| `make study-benches` | writes the study's benches (`benches/sweep.sp`, `benches/chain_k*_*.sp`, `benches/adders.sp`) and their rows in the sign-off configuration (`signoff/study.toml`) from `study/benches.py`; sign-off runs them once, with the floor command `study/floor.py` |
| `make study` | formats the study figures of the last `signoff run` (`build/signoff/spl13hv/spec/values.csv`) into `doc/study.rst`, with tables and plots in `build/study/`; it runs no simulation and stops where a figure is missing |
| `python -m spl.compare` | prints the comparison of FA_X1 and XOR2_X1 with the CMOS references (area, largest input capacitance, slowest delay at 0.2 ns and 10 fF from the typical Liberty, power at fanout 4 with ideal and with driven inputs from the last `signoff run`, and the SPL over CMOS ratio of each), with the kit's `sg13g2_xor2_1` and a kit full adder of two `sg13g2_xor2_1` and an `sg13g2_mux2_1` at 1.2 V as context |
| `make views` | copies the built LEF, Liberty and Verilog over the committed copies in `lef/`, `lib/` and `verilog/`, and the built power and study benches over `benches/` and `signoff/study.toml` |

`.ci/run` runs `make test`, prints the wall and CPU time of each step (`cells`, `liberty`, `block`, `checks`, `unit`, `signoff`, `study`) and of the whole run, and the open items of `signoff/pending`. Each characterisation works in a run folder of its own under `build/char`, with a folder for each worker inside it, so two characterisations started at once do not share decks or logs. The kit's LVS deck cannot compare a cell without devices, and it leaves the bulk nets of a tapless cell floating. `make lvs-klayout` therefore compares every cell in a short row beside a TAP, with the labels of the cell under test only, and the block flat at transistor level. Transistors of the xschem netlists are written as `M` lines for the deck, as the kit symbols' own LVS format does. The library is signed off only where the last line of `signoff run` reads `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failed item is on the pending list, and the library is then not signed off.

## 4. Repository

The repository is laid out as follows.

| path | holds |
|---|---|
| `spl/` | template and rule tables, layout builder, LEF writer, corner table, logic functions, arc plan, ngspice runner, characteriser, Liberty and Verilog writers, block netlister, and the own checks (rules, pins, KLayout LVS, block sums) |
| `cells/NAME/` | xschem schematic and symbol, layout recipe |
| `lef/`, `lib/`, `verilog/` | committed views, generated by the tools named in their headers |
| `benches/` | ngspice testbenches run by sign-off, generated by `spl/power.py` and `study/benches.py` |
| `study/` | the study's bench writer, its supply floor command and its report writer |
| `block/adder4/` | block schematic, OpenROAD flow and GDS merge |
| `block/` | Tcl procedures that the block flow sources (TAP columns, TAP pitch and gap checks, antenna counts) and the block's pin access check |
| `signoff/` | sign-off configuration, the specification's limits (a locked copy), the pending list |
| `tests/` | unit tests, their inputs (`cases/`, `fixtures/`) and fault patches (`faults/`) |
| `doc/` | design review table, design notes, the comparison with CMOS and the study (`doc/study.rst`) |

## 5. Study

`doc/study.rst` reruns the measurements of "Single Ended Pass-Transistor Logic" on the kit's thick-oxide models: the supply floor VTN + |VTP| at each corner, the supply sweep of FA_X1 and its least power-delay product, the 60-stage pass chain with buffers every 1 to 6 stages on one and two supplies, and the block's 4-bit adders. Its figures come from the study rows of one `signoff run`, which it names. None of them is a pass mark.
