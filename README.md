# GENTLE

GENTLE is a library of radiation-hardened storage cells for IHP SG13G2, and the layout synthesiser that draws it. The synthesiser is Tcl running inside Magic 8.3 with the kit's technology file. It reads a transistor netlist exported from an xschem schematic, takes every width, spacing and enclosure from a rule table loaded from the kit's DRC values, orders the transistors for least width, and draws straight-gate layouts into one slice template of 9 tracks (3.78 um) on a 0.48 um site.

## Commands

| Command | What it does |
|---|---|
| `make` | exports the schematics, draws every cell and writes `build/mag`, `build/gds`, `build/lef` and the reports in `build/gentle`, places and routes the first block in `build/block`, and characterises the cells into `build/lib` |
| `make test` | runs the unit tests, then `signoff run signoff/gentle.toml` |
| `make hardening` | searches the critical charge of every node list of `gentle_dice_1` at tt and ss and measures the spacing of its injected pairs, into `build/hardening` |
| `make misses` | runs the listed misses of `signoff/pending` and prints them without failing |

`make views` copies freshly built abstracts and Liberty over the committed ones in `views/lef` and `views/lib`, and writes `views/verilog` from the typical Liberty. `.ci/run` installs what the tests use and calls `make test`.

The first block (`block/first.v`, 67 instances) places `gentle_inv_1`, `gentle_buf_2`, `gentle_c2_1` and four `gentle_dice_1` latches, whose CLK and NCK come from a `gentle_buf_2` and a `gentle_inv_1`, beside and above the kit's `sg13g2_nand2_1` and `sg13g2_dfrbp_1` in overlapping rows of `gentle_site` and `CoreSite`, with `gentle_tap` at both row ends and every 72 sites and `gentle_fill_1` in every gap. `block/first.tcl` runs OpenROAD with one thread and writes `build/block/first.odb` and `first.def`, and `block/merge.py` streams them with the kit's and the cells' GDS into `build/block/first.gds`, which the routed check of `signoff/gentle.toml` judges. `signoff/first.toml` judges the same block as a user's design (`signoff run signoff/first.toml --only drc,lvs`).

`gentle/gentle.sh NETLIST RUNDIR [options]` draws one cell. The netlist is read with tclsh before Magic starts, and Magic then runs in RUNDIR, which holds `drive.tcl`, `magic.log` and the cell's views. The views are copied to the output folder only once the cell is drawn, so a failed run leaves the views of an earlier run in RUNDIR and in the output folder as they were. Every failure exits non-zero (2 for a usage error) and prints its reason as the last line on stderr. Each cell gets 400,000 routing trials, counting one for every height or place tried for a trunk segment or a jumper and every clash test of the choice search. When the count is spent, GENTLE stops with a message that names the cell, the count and the best channel density among the placements tried. The report `build/gentle/NAME.txt` gives the trials that a cell used.

| Option | Effect | Default |
|---|---|---|
| `-out DIR` | output folder, which receives `mag`, `gds`, `lef` and `gentle` | `build` in RUNDIR |
| `-kind logic\|tap\|fill` | a cell from its transistors, or a tap or fill cell of rails and wells | `logic` |
| `-sites N` | width of a tap or fill cell, in sites | 1 |
| `-rules FILE` | DRC rule deck that the rule table is loaded from | the kit's `sg13g2_tech_default.json` |
| `-order FILE` | stated column order, described below | searched |
| `-trials N` | routing trials for the cell | 400000 |
| `-limit N` | most fingers for an exhaustive order search; larger cells get the bounded search | 8 |

The router first fills the channel from one side, then backtracks over trunk heights. Where both fail, it runs the choice search: each trunk segment chooses a height and, for each diffusion contact it serves, a Metal1 strap or a Metal2 drop that the other trunks pass under. The contacts give up one height step (0.07 um) at their channel end in this search. Where that fails too, the choice search runs again with every supply contact cut to a single contact at its rail end, which lets trunks run inside the diffusion rows under the supply contacts, as the kit's cells route them. Last, it runs once more with each segment also free to move one of its gate pads to another place and its pin to another column within a site of its terminals. This last search is held to 10,000 trials of each placement, because its choices grow quickly with the number of pads. Each candidate placement is also tried one and two sites wider, with the room put in each gap and then at either end.

`-order FILE` states a cell's column order, one column a line (P finger and the net on its left, N finger and the net on its left), with `room N` between two columns for N sites more between them. GENTLE then skips its search and routes that order, widened as above. Only `gentle_dice_1` states one (`cells/gentle_dice_1.order`), because no order from the search routes.

## Tools

The flow needs Magic, xschem, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD, ngspice, Tcl with tcllib, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that cannot pass yet are listed with their reasons in `signoff/pending`, and the run then ends `SIGNOFF OPEN`.

## Cells

| Cell | Function | Width (sites) | Kit counterpart (sites) |
|---|---|---|---|
| `gentle_inv_1` | inverter | 3 | `sg13g2_inv_1` (3) |
| `gentle_buf_2` | buffer | 5 | `sg13g2_buf_2` (5) |
| `gentle_c2_1` | inverting 2-input C-element, no keeper | 3 | none |
| `gentle_dice_1` | DICE latch, transparent while CLK is high, with NCK its complement | 18 | `sg13g2_dlhq_1` (17, not hardened) |
| `gentle_tap` | NWell tie to VDD, substrate tie to VSS | 1 | none |
| `gentle_fill_1` | rails, NWell and pSD only | 1 | `sg13g2_fill_1` (1) |

Widths are those that `make` reports in `build/gentle/NAME.txt`. The logic cells carry no ties, so a row needs `gentle_tap` at both ends and every 72 sites. The D input of `gentle_dice_1` must be driven by `sg13g2_inv_2` or a stronger cell, because D writes two storage nodes at once. Its CLK and NCK pins must be driven as a complementary pair. The QNUTL latch, clock buffer and larger drives are not built yet, and each stands in `signoff/pending`.

## Views

`char/` characterises each cell on the netlist that `signoff extract` writes, with ngspice at the corners of the locked limits (tt: 1.20 V, 25 C; ss: 1.08 V, 125 C, worst-case R and C), into `views/lib/gentle_tt.lib` and `gentle_ss.lib`. Tables are 7 input slews by 7 loads (`char/grid.toml`), with the kit's thresholds and units. `gentle_c2_1` is a three-state cell (`function "!A"`, `three_state "A ^ B"`) with enable arcs and disable arcs measured against a 100 kohm pull to the other rail. Its tables hold for one input switching at a time; when A and B switch together it can be slower, by up to 3.4 times at 1 ns input slews. The Verilog delays are the tables' middle entries at tt.

`gentle_dice_1` is a `latch` group (enable CLK, data_in D) whose output Q has a D-to-Q arc and a CLK-to-Q `rising_edge` arc, each 5 slews by 5 loads, and whose D pin has setup and hold against CLK falling on 2 by 2 slews (D by CLK, 0.01 and 1 ns). NCK is driven as the complement of CLK in every run, and the cell's `[[cell]]` entry in `signoff/gentle.toml` declares the pair legal. D writes N2 and N4 through the write gates, so the delay, energy and setup runs drive D through 1.55 kohm at tt and 2.41 kohm at ss, the chord resistance of the pull-up of `sg13g2_inv_2` (`benches/dice_write`). Delays from D are taken from the source's half-supply crossing, so they include the driver's own lag. Hold is searched with D driven directly, because a stiff driver corrupts the held value soonest.

Setup and hold are found by bisection in one ngspice session per table. A 128 ps bracket (16 ps where the nearest point found gives a good guess) moves until it holds the edge and is then halved a fixed number of times, to 1 ps. A setup point fails when Q takes the wrong value, or when Q reaches its new value and later leaves it by more than 10% of the supply. Setup is searched at the least and the greatest Q load and the table takes the larger, and hold at the least load, where a disturbance of Q shows most. Pin capacitance is charge over swing, averaged over the open and held states. Leakage is given in all six states of D, CLK and the held Q. The Verilog model stores D while CLK is high, and its `$setuphold` takes the largest entries of the setup and hold tables.

The figures below come from the `make lib` run after commit f83457d that wrote the committed Liberty, on the 18-site layout. Its characterisation stage took 89 s on two workers and 177 core-seconds, of which `gentle_dice_1` took 115 (502 search runs), `gentle_c2_1` 42, `gentle_buf_2` 13 and `gentle_inv_1` 7.

| Figure of `gentle_dice_1` | tt | ss |
|---|---|---|
| Setup, D rising / falling (slews 0.01 ns) | 0.373 / 0.152 ns | 0.550 / 0.257 ns |
| Hold, D rising / falling (slews 0.01 ns) | -0.095 / -0.076 ns | -0.145 / -0.123 ns |
| D to Q, rise / fall (slew 0.15 ns, load 0.01 pF) | 0.533 / 0.463 ns | 0.786 / 0.709 ns |
| CLK to Q, rise / fall (slew 0.15 ns, load 0.01 pF) | 0.563 / 0.473 ns | 0.824 / 0.727 ns |
| Capacitance of D, CLK, NCK | 13.2, 2.29, 2.33 fF | 12.9, 2.23, 2.29 fF |

In the capacitance runs of the `make lib` on the 16-site layout (after commit 954c759), D drew 26 to 37 fF while open at tt, because it fights the storage devices, and 3.8 fF while held. A scratch run of `char/` on that layout with D driven through 1 ohm gave a setup of D rising of 0.098 ns and a D-to-Q rise of 0.282 ns at tt (same points), and signoff's arcs check passed every item on those tables. signoff drives every input from an ideal source, so its delay, slew and setup items of `gentle_dice_1` stand in `signoff/pending` as tool rows, and `python3 -m char.handcheck` simulates the setup and the rise of Q from D and from CLK again behind the driver from its own deck.

## Layout

| Folder | Contents |
|---|---|
| `gentle/` | the synthesiser and its tcltest suites |
| `tech/` | the slice template and the check of its kit edge values |
| `cells/` | xschem schematics and the export script |
| `benches/` | the project's own SPICE benches (the DICE latch write) |
| `hardening/` | the node-hit injector, the `dice_hits` bench of `signoff/gentle.toml`, the critical-charge study, the spacing measurement, the pulse shapes and the node lists |
| `views/lef/` | committed LEF abstracts and the SITE |
| `views/lib/` | Liberty at tt and ss, written by `char/` |
| `views/verilog/` | Verilog models with specify blocks, and the script that writes them from the Liberty |
| `char/` | the characteriser, and the hand checks of the C-element's figures and the DICE latch's setup that signoff does not simulate as characterised |
| `block/` | the first routed block: its netlist, the OpenROAD script and the KLayout merge |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | LEF and area checks, written cases and fault patches |
| `doc/` | the design review and the hardening study |
