# How ebb-scan is laid out (conventions every part follows)

Spec: "The ebb-scan specification", cited by paragraph first words (e.g. "Under these commands").
Tool traps: ../shared/tool-facts.md (check them in our own tests; where a test finds otherwise, the test is right).

## Cell
- First cell: `dff_1`, family `dff`, drive 1. Ports, in this order on the .subckt line:
  `CLK D VGND VNB VPB VPWR Q` (the kit's dfxtp_1 order).
- Hand-written schematic (LVS reference, pre-layout sim netlist): `cells/dff_1.spice`.
  Device names `XM<group>_<k>`, size groups mn_clk mp_clk mn_in mp_in mn_m mp_m mn_fb mp_fb mn_s mp_s mn_s2 mp_s2 mn_out mp_out.
  Internal nets: clkb clkp a1 b1 m1 m2 a2 b2 a3 b3 s1 s2 a4 b4.
- Template (spec, "Under these commands"): height 5.44 um; VGND met1 rails centred on y=0 and y=5.44,
  VPWR met1 rail centred on y=2.72, all 0.48 um wide; width a multiple of 0.46 um; SITE `ebbdbl`
  0.46 x 5.44, SYMMETRY X Y, class CORE. Bottom half: nfets near y=0, pfets near 2.72; top half mirrored.
  Dense rows of shared-diffusion gencell devices (lib/ebb/template.tcl, lib/ebb/cell.tcl; the README's
  section "The cell template"); W nfet 0.36-0.61 um, pfet 0.42-0.96 um; no met2 in a cell.
  No taps inside; the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 supplies them (one in each half, the top one flipped MX).
- Pins on li1 tracks x = 0.23 + k*0.46, y = 0.17 + k*0.34.

## Where things go
- `scripts/ebb.tcl`: Magic entry (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/ebb.tcl`).
- `lib/ebb/`: the Tcl package `ebb` (one namespace, pkgIndex.tcl).
- `cells/`: family recipes and hand-written schematics.
- `flow/`: one script per step, numbered (1_cell, 2_drc, 3_lvs, 4_rc, 5_func, 6_char, 7_views, 8_viewcheck,
  8_fair and 8_report (reports), 8_layout (width and sizes report), 9_xor, 10_pictures).
- `checks/`: gate verdict programs. Each reads a step's report(s), prints one line per item and a final
  `PASS` or `FAIL: reason`, exits 0 only on pass. Missing/garbled/unparsed input is FAIL, never pass.
- `block/`: the routed-block flow (`make block`).
- `views/`: committed LEF, Liberty, Verilog, CDL (regenerated ones go to build/ and are compared).
- `build/` (git-ignored): every generated file. Run folder per step and worker:
  `build/<cell>/<step>/`, e.g. `build/dff_1/1_cell/dff_1.mag`, `build/dff_1/1_cell/dff_1.gds`.
  Nothing is ever written under $PDK_ROOT (Magic: set `extract path` before `extract all`).
- `tests/`: tcltest files `<area>.test` with test names `<area>-<topic>-N.M`; `tests/all.tcl` runs them all
  and ends with the line `N passed, N failed`. `tests/cases/` inputs we write, `tests/fixtures/` files taken
  from elsewhere, `tests/faults/*.patch` planted faults (first lines: "deliberate test bug"), applied to a
  copy of the tree by `tests/lib/copy.tcl` helpers, never a switch in the product.
- `unmet/*.txt`: the unmet list, one line per item: `<item> | <reason>`. CI prints them all as one list.

## Tools
- magic 8.3 (batch: always `</dev/null`, catch every error and `exit 1`), netgen (`netgen -batch lvs`,
  read both "Circuits match uniquely" and "Property errors"), KLayout (`klayout -b -r`), ngspice 45 (one thread:
  `set num_threads=1` / `.options` and env `OMP_NUM_THREADS=1`), iverilog, yosys, openroad, sta.
- Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (or ss).
- Corners of the first release: tt = tt, 25 C, 1.80 V; ss = ss, 100 C, 1.60 V (the kit's ss_100C_1v60 Liberty).

## Interfaces between parts (file names are fixed; change them only with every user updated)
- Cell build (part `cell`): `make cells` (or `make $(BUILD)/dff_1/1_cell/dff_1.gds`) runs
  `flow/1_cell.tcl` in Magic and writes `build/dff_1/1_cell/dff_1.mag`, the device subcells' .mag files
  beside it (named `dff_1_<device>` e.g. `dff_1_XMmn_clk_1`), and `build/dff_1/1_cell/dff_1.gds` (top cell `dff_1`).
  A copy of the tree builds the same way: `make -C COPY BUILD=COPY/build cells`.
  The cell's .mag carries FIXED_BBOX, LEFclass CORE, LEFsite ebbdbl, LEFsymmetry "X Y", and port labels
  CLK D Q (li1), VPWR VGND (met1), VPB (nwell), VNB (pwell), with port order as above.
- Extraction (part `lvs`): `ebb::extract dff_1 [-rc]` writes `build/dff_1/3_lvs/dff_1.spice` (no parasitics,
  ports in schematic order) and with -rc `build/dff_1/4_rc/dff_1.rc.spice` (subckt `dff_1`, same port order).
- Characterisation (part `char`): `ebb::sim dff_1 -corners {tt ss}` reads the RC netlist (falls back to nothing:
  missing netlist is an error) and writes `build/dff_1/6_char/<corner>.dict` (a Tcl dict of every figure) and
  Liberty `build/dff_1/7_views/dff_1__tt_025C_1v80.lib`, `dff_1__ss_100C_1v60.lib`; library names
  `ebb_scan__tt_025C_1v80`, `ebb_scan__ss_100C_1v60`.
- Views (part `views`): `ebb::views dff_1` writes `build/dff_1/7_views/` {dff_1.lef, dff_1.cdl, dff_1.v, the
  Liberty above}, and `ebb_site.lef` (SITE ebbdbl). Committed copies live in `views/` under the same names.
- Verilog model `dff_1.v`: `module dff_1 (CLK, D, Q` plus `VPWR, VGND, VPB, VNB` under `ifdef USE_POWER_PINS`),
  functional `always @(posedge CLK) Q <= D;` (with notifier-free behaviour), specify block delays read from the
  tt Liberty.
