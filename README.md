# GENTLE

GENTLE is a library of radiation-hardened storage cells for IHP SG13G2, and the layout synthesiser that draws it. The synthesiser is Tcl running inside Magic 8.3 with the kit's technology file. It reads a transistor netlist exported from an xschem schematic, takes every width, spacing and enclosure from a rule table loaded from the kit's DRC values, orders the transistors for least width, and draws straight-gate layouts into one slice template of 9 tracks (3.78 um) on a 0.48 um site.

## Setup

The flow needs Magic, xschem, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD, ngspice, Tcl with tcllib, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that cannot pass yet are listed with their reasons in `signoff/pending`, and the run then ends `SIGNOFF OPEN`.

A clone must have the project's `shared` folder beside it, as `../shared`. signoff's lock check compares `signoff/gentle.limits.toml` with its locked copy in `../shared/lock`, and where the folder is missing it compares nothing and reports the check as N/A.

Two variables must be exported before `make` is run.

| Variable | On this machine | Use |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the folder that holds `ihp-sg13g2` |
| `PYTHON_EXE` | `/opt/eda/bin/python3` | a Python 3 that imports `klayout.db`, for the characteriser, the hardening study and the block merge |

`.ci/run` exports the same two when they are unset (it names `/opt/eda/bin/python`, a link to that `python3`). The Makefile falls back to `python3` on the PATH, which fails wherever that Python lacks the KLayout module.

## Commands

| Command | What it does | Time on two cores |
|---|---|---|
| `make -j2 cells` | exports the schematics, draws every cell into `build/mag`, `build/gds` and `build/lef` with its report in `build/gentle`, and writes `build/lef/gentle_site.lef` | 244 s |
| `make block` | places and routes the first block in `build/block`, and prints its instance counts and detailed-route violations | 12 s |
| `make lib` | extracts the logic cells and the latch with `signoff extract` and characterises them at tt and ss into `build/lib` | 109 s |
| `make` | runs `cells`, `block` and `lib` | not timed |
| `make views` | copies the built LEF and Liberty over the committed ones in `views/lef` and `views/lib`, and writes `views/verilog` from the typical Liberty | under 1 s |
| `make hardening` | searches the critical charge of every node list of `gentle_dice_1` at tt and ss and measures the spacing of its injected pairs, into `build/hardening` | 78 s |
| `make unit` | runs the unit tests, each suite's output kept in `build/unit`, and ends with one line `unit: N passed, N failed` | 328 s |
| `make -j2 widths` | draws every netlist of `tests/cases/place` into `build/cases` and fails where a width differs from the table `tests/cases/place/widths.txt` | 404 s |
| `make cases` | runs `make widths` and `make cells` and draws the cells built from parts, holds the GDS of every cell, routed case and cell in `build/parts/gds` to the checksums in `tests/cases/gds_sums.txt`, then runs the routed cases through the kit's DRC and LVS (`signoff run signoff/cases.toml --only drc,lvs`) | 21 s after `make widths` and `make parts` |
| `make parts` | draws the test cell `parts_buf` (`tests/cases/parts/parts_buf.sch`) and the DICE part `gentle_dice_part` into `build/parts`, then runs `signoff run signoff/parts.toml --only drc,lvs,lef,abutment`, which ends `SIGNOFF PARTIAL` because only four checks run | 33 s |
| `make signoff` | runs `signoff run signoff/gentle.toml` and keeps its output in `build/signoff.txt` | 343 s |
| `make test` | runs `make unit`, `make cases` (the stage width table and its cases), `make parts` (the stage cells built from parts) and `make signoff`, and prints the time of each stage | the sum of the four above |
| `make misses` | runs the listed misses of `signoff/pending` and prints them without failing, among them the rows of the width table that do not route or are wider than the kit's cell | 3 s |

The times of `block`, `lib`, `hardening`, `signoff`, `views` and `misses` were measured in a fresh clone at commit cc33e7c, with `taskset -c 0,1` on this project's 8-core machine and an empty HOME, running `cells`, `block`, `lib`, `hardening`, `unit`, `signoff`, `views` and `misses` in that order, so that each found what the ones before it had built. The times of `cells`, `widths`, `parts`, `cases` and `unit` come from a fresh clone at commit fe50bc1, run the same way in the order `cells`, `widths`, `parts`, `unit`, `cases`, `lib` and `unit` again. The first `unit` failed on `check-handcheck`, which reads the extracted netlists that `make lib` writes, and the time given is that of the second. `.ci/run` installs what the tests use and runs the same targets.

`gentle/gentle.sh NETLIST RUNDIR [options]` draws one cell. Its options, stages, the counts that bound them and its report are described in `doc/synthesiser.rst`. Each cell gets 400,000 routing trials, and `gentle_dice_1` is drawn from its stated column order (`cells/gentle_dice_1.order`), because no order from the search routes.

### Width table

`tests/cases/place/widths.txt` gives the width in sites of every netlist in `tests/cases/place`, beside the width of the kit's cell where a netlist has the kit's sizes, and `make widths` fails where GENTLE draws one wider or narrower. A change that widens a cell must therefore change the table too. Cases that do not route read `none`, within the cell's 400,000 routing trials unless the row states fewer (20,000 for the flat DICE and QNUTL netlists, which need parts and Metal3, and for `inv5`, five inverters in one flat cell). A case with an order file beside its netlist is drawn from that order. The routed cases are listed in `signoff/cases.toml` and must pass the kit's DRC and LVS. `tests/cases/gds_sums.txt` holds a checksum of the GDS of every library cell, routed case and cell built from parts, taken with Magic's date stamps zeroed, so that a change meant to leave the layouts alone can show that it did. A change that moves a shape must write the list again with `tests/gds_sums.py write tests/cases/gds_sums.txt build`.

| Case at the kit's sizes | GENTLE (sites) | Kit (sites) |
|---|---|---|
| `nand2` | 4 | 4 |
| `nor2` | 4 | 4 |
| `or2` | 5 | 5 |
| `inv_ng4` (as `sg13g2_inv_4`) | 6 | 6 |
| `aoi21` | 5 | 5 |
| `oai21` | 5 | 5 |
| `buf4` | 8 | 8 |

Rows that begin with `spacing` give the least distance between the diffusions of two nets of a case, as the `diffusion spacing` line of its report gives it, and `make widths` fails where the report differs. They hold the two pairs of the DICE part whose single upset flips it.

| Spacing row | Nets | Distance (um) |
|---|---|---|
| `dice_part` | N1, N3 | 1.170 |
| `dice_part` | N2, N4 | 1.530 |

### Cells built from parts

A cell can be built from parts, each a schematic of the project placed as a symbol. The schematic may lie in any folder and places the symbols of `cells/` (such as `cells/gentle_inv_1.sym`). It is exported and drawn as below, and each part is drawn from `PART.order` where the folder given with `-orders DIR` holds one (by default `cells/`), else from its own search. The nets between parts run on Metal3 inside the cell, and the cell must stay within the 71 sites between two taps. The rules and the report are described in the Synthesiser manual, section Cells built from parts.

```sh
cells/export.sh path/to/NAME.sch build/netlist
gentle/gentle.sh build/netlist/NAME.spice build/run/NAME -out build [-orders DIR]
```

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

`char/` characterises each cell on the netlist that `signoff extract` writes, with ngspice at the corners of the locked limits (tt: 1.20 V, 25 C; ss: 1.08 V, 125 C, worst-case R and C), into `views/lib/gentle_tt.lib` and `gentle_ss.lib`. The views cover these two corners only. At 1.08 V and -40 C `gentle_dice_1` writes a 1 several times more slowly than at ss and its setup of D rising exceeds the ss table, so the views do not bound cold operation. Tables are 7 input slews by 7 loads (`char/grid.toml`), with the kit's thresholds and units. `gentle_c2_1` is a three-state cell (`function "!A"`, `three_state "A ^ B"`). Its enable arcs start from Y held at the other rail and let go just before the input edge, as signoff's arcs check does, and its disable arcs are measured against a 100 kohm pull to the other rail. The tables hold for one input switching onto an output that has just been released. After the other input has switched and left Y floating, as before every edge in use, the edge is later than the tables, most at slow inputs and small loads (design review, C2). When A and B switch together the cell is several times slower than either input's table at 1 ns input slews and the least load. The Verilog delays are the tables' middle entries at tt.

`gentle_dice_1` is a `latch` group (enable CLK, data_in D) whose output Q has a D-to-Q arc and a CLK-to-Q `rising_edge` arc, each 5 slews by 5 loads, and whose D pin has setup and hold against CLK falling on 2 by 2 slews (D by CLK, 0.01 and 1 ns). NCK is driven as the complement of CLK in every run, and the cell's `[[cell]]` entry in `signoff/gentle.toml` declares the pair legal. D writes N2 and N4 through the write gates, so the delay, energy and setup runs drive D through 1.55 kohm at tt and 2.41 kohm at ss, the chord resistance of the pull-up of `sg13g2_inv_2` (`benches/dice_write`). Delays from D are taken from the source's half-supply crossing, so they include the driver's own lag. The tables are therefore the delays behind the weakest permitted driver. Behind a stiffer driver Q comes sooner, from CLK as well as from D (signoff's ideal-source items are 18 to 130% shorter, `signoff/pending`), so the tables must not be taken as least delays in a hold check after Q. Hold is searched with D driven directly, because a stiff driver corrupts the held value soonest. Each entry is found with D steady on the other side of the edge, so setup and hold do not bound a window together. D that arrives at the setup time must stay past the hold entry, because the latch settles late at its setup (design review, L5).

Setup and hold are found by bisection in one ngspice session per table. A 128 ps bracket (16 ps where the nearest point found gives a good guess) moves until it holds the edge and is then halved a fixed number of times, to 1 ps. A setup point fails when Q takes the wrong value, or when Q reaches its new value and later leaves it by more than 10% of the supply. Setup is searched at the least and the greatest Q load and the table takes the larger, and hold at the least load, where a disturbance of Q shows most. Pin capacitance is charge over swing, averaged over the open and held states. Leakage is given in all six states of D, CLK and the held Q. The Verilog model stores D while CLK is high, and its `$setuphold` takes the largest entries of the setup and hold tables.

The figures below come from the `make lib` run after commit f83457d that wrote the committed Liberty, on the 18-site layout. Its characterisation stage took 89 s on two workers and 177 core-seconds, of which `gentle_dice_1` took 115 (502 search runs), `gentle_c2_1` 42, `gentle_buf_2` 13 and `gentle_inv_1` 7.

| Figure of `gentle_dice_1` | tt | ss |
|---|---|---|
| Setup, D rising / falling (slews 0.01 ns) | 0.373 / 0.152 ns | 0.550 / 0.257 ns |
| Hold, D rising / falling (slews 0.01 ns) | -0.095 / -0.076 ns | -0.145 / -0.123 ns |
| D to Q, rise / fall (slew 0.15 ns, load 0.01 pF) | 0.533 / 0.463 ns | 0.786 / 0.709 ns |
| CLK to Q, rise / fall (slew 0.15 ns, load 0.01 pF) | 0.563 / 0.473 ns | 0.824 / 0.727 ns |
| Capacitance of D, CLK, NCK | 13.2, 2.29, 2.33 fF | 12.9, 2.23, 2.29 fF |

D loads its driver far more while the latch is open than while it holds, because it fights the storage devices. In the capacitance runs of the `make lib` at commit cc33e7c, D drew 38 fF rising and 26 fF falling while open and 3.8 fF while held at tt, and the Liberty gives the mean of those runs. signoff drives every input from an ideal source, so its delay, slew and setup items of `gentle_dice_1` stand in `signoff/pending` as tool rows, and `python3 -m char.handcheck` simulates the setup and the rise of Q from D and from CLK again behind the driver from its own deck.

Every ngspice run of `char/`, the hardening study and the DICE write bench goes through `char/spice.py`. Each run has its own folder, which keeps the deck, `ngspice.log` and a `.spiceinit` that sets one thread and loads the kit's four OSDI models. A run fails when ngspice exits non-zero, prints a line that begins with an error or fatal message, reports a time step too small or a singular matrix, or runs for more than 900 s. A measure out of its interval is not a failure of the run, because the caller finds the value missing and judges it. Under signoff the `dice_hits` bench writes no `.spiceinit` and uses the one that signoff sets.

## Blocks

The first block (`block/first.v`, 67 instances) places `gentle_inv_1`, `gentle_buf_2`, `gentle_c2_1` and four `gentle_dice_1` latches, whose CLK and NCK come from a `gentle_buf_2` and a `gentle_inv_1`, beside and above the kit's `sg13g2_nand2_1` and `sg13g2_dfrbp_1` in overlapping rows of `gentle_site` and `CoreSite`, with `gentle_tap` at both row ends and every 72 sites and `gentle_fill_1` in every gap. `block/first.tcl` runs OpenROAD with one thread and writes `build/block/first.odb`, `first.def` and the log `first.log`, and `block/merge.py` streams the DEF with the kit's and the cells' GDS into `build/block/first.gds`, which the routed check of `signoff/gentle.toml` judges.

`make block` ends by printing the block's instance counts and the detailed-route violations left after each iteration, which `block/summary.py` reads from `build/block/first.log`. A missing log, a detailed route that did not complete, or a log without the cell usage report of `report_cell_usage -verbose` fails the rule. At commit 8ef55e0 it printed:

```
block: 653 instances
  gentle cells    52  (19 gentle_inv_1, 21 gentle_buf_2, 8 gentle_c2_1, 4 gentle_dice_1)
  kit cells       15  (8 sg13g2_dfrbp_1, 7 sg13g2_nand2_1)
  taps            38  (38 gentle_tap)
  fill           548  (548 gentle_fill_1)
block: 0 detailed-route violations after 4 iterations (20, 1, 1, 0)
```

### Placing the cells in a block

A user's OpenROAD script places the gentle cells as `block/first.tcl` does, and the steps that differ from a block of kit cells alone are shown below. The paths are those of the committed views, relative to the project's root. `gentle_site` is 0.48 by 3.78 um, the size of the kit's `CoreSite`.

The LEF files are read in this order: the kit's technology LEF, the kit's cell LEF, `gentle_site.lef`, then the gentle cells. Every gentle macro names `gentle_site`, so the site must be read before them. Read in name order (a glob of `views/lef`), every cell but `gentle_tap` comes before the site and loses it, with warning ODB-0186.

```tcl
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef views/lef/gentle_site.lef
foreach cell {gentle_inv_1 gentle_buf_2 gentle_c2_1 gentle_dice_1 gentle_tap gentle_fill_1} {
  read_lef views/lef/$cell.lef
}
```

The floorplan names `gentle_site` and adds `CoreSite`, and OpenROAD then makes an overlapping row of each site at every row height, so kit cells and gentle cells share the rows. With the die origin at 0, the core's lower-left corner is given on the site grid, a multiple of 0.48 um in x and of 3.78 um in y. OpenROAD moves a corner off that grid up to the next grid point (warning IFP-0028), away from the edge that the tracks below are computed from.

```tcl
initialize_floorplan -site gentle_site -additional_sites CoreSite \
  -die_area {0 0 64.32 68.04} -core_area {10.08 11.34 54.24 56.70}
```

The pins of the gentle cells are on Metal2 at x = 0.24 + 0.48 k from the cell origin, and their Metal1 runs on 0.42 um tracks from the row edge. Every routing layer up to Metal5 therefore gets tracks at an x offset of 0.24 um and a 0.42 um pitch in y, with the y offset equal to the core's lower edge modulo 0.42 um. The kit's technology LEF puts the Metal2 tracks at an offset of 0, midway between the pins. On the first block at commit cc33e7c, the detailed router left 20, 1, 1 and 0 violations after its iterations with these tracks, 84, 45, 82, 49, 6 and 0 with the technology LEF's tracks, and 58, 15, 40 and 0 with the `make_tracks.tcl` of the kit's ORFS platform.

```tcl
set y_offset [expr {round(100 * 11.34) % 42 / 100.0}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2
```

The gentle logic cells carry no ties, so every row needs `gentle_tap` at both ends and every 72 sites (34.56 um). `tapcell` places its taps twice the `-distance` apart within a row and shifts alternate rows by the distance, so the distance is half the in-row pitch. Given 34.56 um, it leaves 144 sites between taps, and `check_placement` does not report it.

```tcl
tapcell -tapcell_master gentle_tap -endcap_master gentle_tap -distance 17.28
```

The power grid, placement and routing are those of a block of kit cells, with signals routed on Metal2 to Metal5. The kit's `pdn.tcl` in the ORFS platform (`$FLOW_HOME/platforms/ihp-sg13g2`) stopped with error PDN-0185 on a core 48 um wide and ran on one of 57.6 by 60.5 um, and `block/first.tcl` holds a grid for smaller cores. After routing, `gentle_fill_1` fills every gap, beside kit cells as well as gentle cells.

```tcl
filler_placement gentle_fill_1
report_cell_usage -verbose
```

Timing is read at both corners by defining them first and reading each corner's Liberty files into it. Where the tt and ss files are read with no corners defined, OpenROAD times with the tables of the file read last and gives no warning. `report_checks -scenes ss` reports one corner.

```tcl
define_corners tt ss
read_liberty -corner tt $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner tt views/lib/gentle_tt.lib
read_liberty -corner ss $kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner ss views/lib/gentle_ss.lib
```

### Checking a block

`block/merge.py` streams a routed DEF with the kit's GDS and the gentle cells' GDS into one GDS. The cells' GDS is not committed, so `make cells` must be run first. The script prints each placed master with its instance count, and fails where a master has no geometry. `block/summary.py LOG` prints the same summary for a user's OpenROAD log, where the script runs `report_cell_usage -verbose` after the fill.

| Option | Default | Meaning |
|---|---|---|
| `--def` | `build/block/first.def` | the routed DEF |
| `--lef-dir` | `build/lef` | the folder whose `*.lef` files are read after the kit's LEF (`views/lef` serves as well) |
| `--gds-dir` | `build/gds` | the folder whose `*.gds` files give the gentle cells their layout |
| `--top` | `first` | the top cell of the DEF |
| `--out` | `build/block/first.gds` | the merged GDS |

`signoff/first.toml` is the example of a block configuration. It names the design file (`signoff/first.json`, with the top module, its Verilog, clock and reset), the netlist, routed database and GDS under `[files]`, and under `[platform]` the lists that replace the kit's own. The LEF list holds the kit's technology and cell LEF, `views/lef/gentle_site.lef` and the LEF of every gentle cell that the block places. The GDS and netlist lists add `build/gds/*.gds` and `build/netlist/*.spice` to the kit's files. The block is checked with `signoff run signoff/NAME.toml --only drc,lvs`.

Each gentle cell inside the block fails lvs when judged on its own (items `inside/gentle_*`), because the tapless cells' bodies are the substrate and a floating NWell. `gentle_dice_1` fails there also because its labels N1 to N4, which the hardening study needs, are read as pins that the schematic lacks. The comparison of the whole block (`top/NAME`) passes. The project lists this as a tool row of `signoff/pending` for the first block (`first:lvs:inside/gentle_*`), and a user's configuration needs the same row under its own name. Without the row the run ends `SIGNOFF FAIL`, and with it `SIGNOFF PARTIAL`, with drc passed and lvs open.

## Layout

| Folder | Contents |
|---|---|
| `gentle/` | the synthesiser and its tcltest suites |
| `tech/` | the slice template and the check of its kit edge values |
| `cells/` | xschem schematics, the symbols that other schematics place as parts, stated orders and the export script |
| `benches/` | the project's own SPICE benches (the DICE latch write) |
| `hardening/` | the node-hit injector, the `dice_hits` bench of `signoff/gentle.toml`, the critical-charge study, the spacing measurement, the pulse shapes and the node lists |
| `views/lef/` | committed LEF abstracts and the SITE |
| `views/lib/` | Liberty at tt and ss, written by `char/` |
| `views/verilog/` | Verilog models with specify blocks, and the script that writes them from the Liberty |
| `char/` | the characteriser with the ngspice runner that the hardening study and the write bench share, and the hand checks of the C-element's figures and the DICE latch's setup that signoff does not simulate as characterised |
| `block/` | the first routed block: its netlist, the OpenROAD script, the KLayout merge and the summary that `make block` prints |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the LEF check, the label check, written cases and fault patches |
| `doc/` | the design review and the hardening study |
