# ebb-scan

ebb-scan is a Tcl package, run inside Magic 8.3, that draws, extracts, characterises and routes
double-height (5.44 um) flip-flops for 2.72 um sky130_fd_sc_hd rows of the sky130A kit. The
specification (its paragraph "ebb-scan is a Tcl package") aims at scan and enable flip-flops for
shuttle teams who need a working scan chain quickly. At this stage one cell is built: `dff_1`, a
positive-edge D flip-flop (pins CLK, D, Q, VPWR, VGND, VPB, VNB), from magic::gencell devices to a
routed block, with each sign-off step a CI gate. What the specification asks for and is not built
yet is on the unmet list (below).

## On a fresh machine

The machine is Debian 13 with the EDA tools on PATH (magic, netgen, klayout, ngspice, iverilog,
yosys, openroad, sta), the sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`). Run as root from the repository's top folder:

```
make setup all    # set up (apt-get packages, check the tools), build and sign off dff_1, route the block
make test         # the same build, then every test; the last line is "N passed, N failed"
```

`make test` records the build's exit code in `build/make-all.rc`; `tests/build.test` fails when the
build or any gate failed (a verdict file missing or not PASS), so nothing of the build is thrown away.

`make setup` runs `bash .ci/run setup`: `apt-get update`, `apt-get install -y` of the Debian packages
the project's own scripts use (tcl, tcllib, patch, make, git, coreutils), then a check that every
tool above is on PATH (a missing one is named and fails) and that `$PDK_ROOT` holds sky130A. The EDA
tools themselves come with the machine, not from apt. `CELLS` (default `dff_1`) is the cell set;
every generated file goes under `build/`. `make pictures` writes PNGs of the cells and of the routed block
(after `make block`) under `build/pictures/`.

CI runs `bash .ci/run` in a fresh clone (with an empty HOME and no standard input). Its stages, each
printed with its elapsed seconds: `install`, `tools`, `pdk-record` (a fingerprint of every file
under `$PDK_ROOT`), `unmet` (prints the unmet list), `test` (`make test`), `pdk-check` (fails if
anything under `$PDK_ROOT` was added, removed or changed). It exits non-zero if any stage fails,
and stops the tests when the 60 minutes that the specification's paragraph "CI must run this
check" allows run out (a time-out is a failure). `bash .ci/run STAGE...` runs chosen stages.

## A session

The specification's session example, with what exists at this commit:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/ebb.tcl
```

| command | at this commit |
|---|---|
| `ebb::cell dff -drive 1 -w {mn_clk 0.36 mp_fb 0.42}` | exists: `ebb::cell` (family dff, drive 1) |
| `ebb::extract dff_1 -rc` | exists: `ebb::extract` |
| `ebb::sim dff_1 -corners {tt ss}` | exists: `ebb::sim` |
| `ebb::views dff_1` | exists: `ebb::views` |
| `make block` | exists: `make block` |
| `ebb::cell sdff -drive 1 -w {mn_clk 0.36 mp_fb 0.42}` | not built: on the unmet list |
| `ebb::extract sdff_1 -rc` | not built: on the unmet list |
| `ebb::sim sdff_1 -corners {tt ss}` | not built: on the unmet list |
| `ebb::tune sdff_1 -weights {delay 1 energy 0.5 area 0.3} -grid 3` | not built: on the unmet list |
| `ebb::meta dff_1 -decades 10` | not built: on the unmet list |
| `ebb::mtbf -tau 45.45e-12 -T0 428e-12 -tsu 51e-12 -fclk 1e9 -fdata 1e8` | not built: on the unmet list |
| `ebb::views sdff_1` | not built: on the unmet list |

"Exists" means the command is defined in `lib/ebb/` (or the make target in `mk/`); whether it
passes its gates is what `make test` and CI say. `tests/unmet.test` checks this table against
`lib/ebb/`, `mk/` and the unmet list. `ebb::cell` stops with an error that names a bad argument
(an unknown family or device group, an nfet W under 0.36 um, a pfet W under 0.42 um, an L other
than 0.15 um, a drive not built), and `make` stops when `PDK_ROOT` is unset.
Magic exits 0 after a Tcl error in batch mode: run it with `</dev/null`, and the project's scripts
catch every error and `exit 1`.

## The steps and their make targets

Each step writes to `build/<cell>/<step>/` and is one script in `flow/` (or `block/`); its verdict
program is in `checks/` (or `block/check_block.tcl`).

| target | step | verdict |
|---|---|---|
| `make cells` | 1: draw each cell from its recipe (`flow/1_cell.tcl`, `ebb::cell`) | `tests/cell.test` |
| `make drc` | 2: Magic drc(full) and the kit's KLayout deck on flattened contexts: between taps; an abutment array with kit cells; the cell beside a copy of itself in all 16 orientation pairs (self-h) and stacked on a copy in all 16 (self-v) | `checks/drc.tcl` |
| `make lvs` | 3: Magic extraction, netgen against `cells/<cell>.spice`, port order | `checks/lvs.tcl` |
| `make rc` | 4: parasitic netlist, each net's capacitance against a C-only extraction | `checks/rc.tcl` |
| `make func` | 5: ngspice on the parasitic netlist at tt and ss against iverilog on the Verilog model | `checks/func.tcl` |
| `make char` | 6: `ebb::sim`: NLDM tables, setup/hold, pin capacitance, energy, leakage; Liberty and Verilog | `tests/char.test` |
| `make views` | 7: `ebb::views`: LEF, site LEF, CDL | |
| `make viewcheck` | 8: committed views against regenerated ones; independent bench against the Liberty | `checks/viewcheck.tcl` |
| `make xor` | 9: KLayout XOR of diff, poly and met1 against every kit cell | `checks/xor.tcl` |
| `make block` | the routed block `block/dff_block` and its sign-off | `block/check_block.tcl` |
| `make pictures` | PNG pictures of each cell and of the routed block (KLayout, the kit's `sky130A.lyp`; `flow/10_pictures.py`) in `build/pictures/`, not committed; not part of `make all` | `tests/pictures.test` |
| `make report` | `reports/dff_1.md` from the committed Liberty files | `tests/report.test` |
| `make report-fair` | dff_1 (drawn from the sources) and the kit's dfxtp_1 through the same extraction and bench at tt in one run (about 7 minutes, the two characterisations at once); not run by CI: its committed result `reports/fair_dff_1_tt.dict` names the commit and code that made it, and `make report` writes the targets not met to `unmet/report.txt` | `tests/report.test` |
| `make report-layout` | `reports/dff_1_layout.md` (`flow/8_layout.tcl`): dff_1's least width from the planner and its drawn width, and the sizes tried with the `make report-fair` run behind each figure | `tests/layout.test` |

Notes on Magic and the kit found while building these steps are in `docs/notes-on-the-tools.md`.

## Repository layout

Conventions in detail: `docs/layout-of-the-project.md`.

| path | what |
|---|---|
| `scripts/ebb.tcl` | Magic entry: loads the package |
| `lib/ebb/` | the Tcl package `ebb` (one namespace, `pkgIndex.tcl`) |
| `cells/` | family recipes and hand-written schematics (`cells/dff_1.spice`, the LVS reference) |
| `flow/` | one script per step: 1_cell, 2_drc, 3_lvs, 4_rc, 5_func, 6_char, 7_views, 8_viewcheck, 9_xor |
| `checks/` | gate verdict programs: one line per item, then `PASS` or `FAIL: reason`; exit 0 only on pass |
| `block/` | the routed-block flow (`make block`) |
| `views/` | committed LEF, Liberty, Verilog, CDL (regenerated ones go to `build/` and are compared) |
| `mk/<part>.mk` | each part's make targets, included by the top `Makefile` |
| `tests/` | tcltest files `<area>.test`; `tests/all.tcl` runs them all; `tests/cases/` inputs we write, `tests/fixtures/` files taken from elsewhere, `tests/faults/*.patch` planted faults applied to a copy of the tree |
| `unmet/*.txt` | the unmet list |
| `reports/` | short reports, each naming the command and commit that made it; `reports/dff_1.md` puts dff_1 beside the kit's dfxtp_1 at tt |
| `.ci/run` | the CI script |
| `build/` | every generated file (git-ignored): `build/<cell>/<step>/` |

Nothing is ever written under `$PDK_ROOT`: Magic's `extract path` is set before `extract all`, and
CI's `pdk-check` stage fails on any change there.

## Corners

| corner | models | temperature | supply | Liberty file |
|---|---|---|---|---|
| tt | `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | 25 C | 1.80 V | `dff_1__tt_025C_1v80.lib` (library `ebb_scan__tt_025C_1v80`) |
| ss | `ss` of the same file | 100 C | 1.60 V | `dff_1__ss_100C_1v60.lib` (library `ebb_scan__ss_100C_1v60`) |

The ff, -40 C and 125 C corners and `make corners` are not built (on the unmet list).

## The cell template (dense rows)

`lib/ebb/template.tcl` holds the template's numbers and `lib/ebb/cell.tcl` draws any recipe on it
(`ebb::cell FAMILY -drive N -w {group W ...}`); `cells/<family>.tcl` is the recipe, data only, and
`cells/<cell>.spice` the hand-written schematic that LVS compares with.

- Height 5.44 um: VGND met1 rails on both outer edges, VPWR on the shared middle rail, all 0.48 um
  (the specification's paragraph "Under these commands"). Width a multiple of the site `ebbdbl`
  (0.46 x 5.44 um). Four device rows: in the bottom half nfets near VGND and pfets near VPWR, the top
  half mirrored. The well, implant, hvtp and npc edges are those of the kit's own cells (nwell from
  1.305 um, nsdm to 1.015, psdm from 1.355, npc 0.975 to 1.345 in each half), edge to edge, so a kit
  cell or a copy of the cell abuts on every side.
- Every device is a `magic::gencell` nfet_01v8 or pfet_01v8_hvt (nf 1, L 0.15 um), standard-cell
  types, in a subcell that keeps gencell's parameters. W ranges: **nfet 0.36 to 0.61 um, pfet 0.42 to
  0.96 um**, in gencell's 0.01 um steps (the upper limits come from the kit's implant and well edges;
  `ebb::cell` refuses widths outside them). Drives 2 and 4 need fingers: two or four devices of one
  size group in parallel, neighbours in a row sharing their output node, which the recipe format
  allows (the schematic lists each finger) but no recipe uses yet.
- A recipe lists, per half and row, one entry per column: `{DEVICE GATE LEFTNET RIGHTNET}` or `-`.
  From the nets alone the drawing code derives: neighbours that share a source/drain; a shared node
  that joins only two S/D terminals and nothing else is bare (no contact; gencell's `drain_proc`
  hook), any other is contacted; different nets meet at a diffusion break; the column pitches
  (bare 0.36 um, contacted 0.44, contacted with a W step 0.515, break 1.00, the greatest any row asks);
  gate poly joined through every neighbouring row with the same gate net, under the middle rail too;
  each rail node's li1 strap; and an li1 strip joining an nfet and a pfet S/D of one net in one column.
- The recipe gives what the nets cannot decide: `heads` (where each poly segment's licon goes),
  `gaps` (least pitches, for room), `wires` (met1 and li1 between terminals, named by column and row)
  and `pins` (li1 shapes that hold an mcon on the li1 grid). No met2 is drawn in a cell (met2 is the
  router's layer); `tests/cell.test` checks that.
- For a recipe writer: size groups are named `mn_*` / `mp_*` (the second letter is the row); a net
  crosses between the halves only on a column's gate line (the middle rail's li1 and met1 block
  everything else), so gate nets shared by both halves go in one column; pins are in cell
  coordinates while everything else follows the columns, so a changed `gaps` entry can move a
  column under a fixed pin shape (the cell's DRC then says so).
- Found while drawing dff_1 (each is enforced or checked by the code or a test): two contacts that
  overlap in part are not squares (the kit's KLayout deck, licon.1), so a contacted node wider than
  0.44 um keeps one contact and the neighbour draws a bare drain there; a bare stack node joins two
  devices of one W; a device cannot be bare on both sides; KLayout measures li1 spacing diagonally
  where Magic's drc(full) does not, so gate-contact pads keep 0.17 um from S/D li1 corners too.
- `dff_1` on this template: 26 devices in 13 columns and one diffusion break, 11 sites
  (5.06 x 5.44 um); the columns, shared nodes and routes are described at the top of
  `cells/dff.tcl`. A second recipe, a D latch `lat_1` (14 devices, 8 sites) in
  `tests/cases/recipes/`, is drawn by the same code in a copy of the tree by `tests/recipe.test`,
  which runs its DRC and LVS gates and checks that no file of `lib/ebb/` changed. `make pictures` writes a PNG of each cell under `build/pictures/`.

## Device model names in the schematic

The hand-written schematic uses the model names that the kit's extraction rules give, not the
names of the devices that magic::gencell was asked for. Cells are drawn with gencell's standard-cell
device types (`gate_type scnfet` and `scpfethvt`), and Magic's sky130A extraction names an scnfet
narrower than 0.42 um `sky130_fd_pr__special_nfet_01v8` (the name the kit's own CDL gives its
0.36 um devices), an scnfet of 0.42 um or wider `sky130_fd_pr__nfet_01v8`, and an scpfethvt
`sky130_fd_pr__pfet_01v8_hvt`. So in `cells/dff_1.spice` an nfet narrower than 0.42 um is written
`sky130_fd_pr__special_nfet_01v8`, and LVS compares like with like. W and L are plain numbers in um.

## The unmet list

`unmet/*.txt` hold one line per item, `<item> | <reason>`: each figure not met, each failing test
that stays in, and each cell, view, corner, command and planted fault of the specification not yet
built (`unmet/spec.txt` lists the last, read off the specification paragraph by paragraph). Each
part adds its own `unmet/<area>.txt`. `checks/unmet.tcl` (`make unmet`) prints them as one list,
and every CI run prints it; the items do not fail CI, but a malformed line (no reason) does.
`tests/all.tcl` prints a failing test whose name is an item as a listed miss and does not count it
as failed; nothing else is skipped.
