# Notes on the tools, found while building issue 2

Each line was found by running the tool here (Magic 8.3.629 with sky130A.magicrc, KLayout 0.30.8,
netgen 1.5.321) while drawing dff_1; the test or commit that shows it is named where there is one.
They add to ../shared/tool-facts.md, which this project does not edit.

## Magic
- Called from a proc inside a Tcl namespace, `paint LAYER` returned an error with an empty message,
  and `cellname list children CELL` returned `0`; the same commands at level #0 work.
  lib/ebb/template.tcl calls `paint` through `uplevel #0`, and lib/ebb/cell.tcl lists device
  cells from the recipe rather than asking Magic.
- `save /path/to/CELL.mag` renames the cell in memory to the path string; a later
  `load CELL` then makes a new empty cell, and `gds write` wrote a GDS with an empty top cell
  (110 bytes). lib/ebb/cell.tcl saves by name from inside the run folder.
- A newline inside a string property (`property NAME VALUE`) breaks the .mag file: Magic reads it
  back with "contained format error" and an empty cell. Properties are written on one line.
- areaid.standardc (81/4), nsdm, psdm, hvtp and npc are generated per cell from the device types
  in that same cell; with the devices in gencell subcells the top cell gets none of them. The
  properties MASKHINTS_STDCELL, MASKHINTS_NSDM, MASKHINTS_PSDM, MASKHINTS_HVTP and MASKHINTS_NPC
  (internal units) add them; dff_1 runs them edge to edge as the kit's cells do.
- magic::gencell draws W in 0.01 um steps (0.605 um comes out 0.61 um); ebb::cell refuses other
  widths.
- Magic's licon.9 + psdm.5a (a poly contact 0.235 um from p diffusion) was reported only on a
  flattened context; the hierarchical check of the cell, with the devices in subcells, showed
  nothing. This is why the pfets of clock-gated columns stop at 0.59 um.
- Magic's drc(full) has no npc spacing rule; the kit's KLayout deck found npc.2 (0.115 < 0.27 um)
  between dff_1 and an abutting inv_1 before the npc band was run to the cell edge.
- A li1 gate pad must enclose its licon by 0.08 um on both sides in one direction (Magic's li.5);
  0.08 on one side only is an error.

## LEF and OpenROAD
- `lef write -hide` gave one met1 obstruction over most of dff_1, covering the CLK pin; OpenROAD's
  detailed router stopped with DRT-0073 (no access point). Plain `lef write` (per-shape OBS)
  routes (commit 24204cd and `make block`).

## netgen
- The kit's CDL names devices `nfet_01v8` and `pfet_01v8_hvt`, while Magic's extraction gives
  `sky130_fd_pr__nfet_01v8`: block LVS against the CDL fails every kit cell; the kit's SPICE
  netlist (libs.ref/sky130_fd_sc_hd/spice) matches (mk/block.mk).

## Found while drawing the dense template (issue 5)

Each was seen on dff_1 at the commits named in the git log of lib/ebb/ and cells/dff.tcl.
- gencell's `drain_proc` hook: a proc that draws nothing makes a bare drain. If it returns only the
  gate's box, gencell's well and implants do not cover the bare diffusion, and Magic reads that p
  diffusion back from GDS as a p tap. Returning the bare diffusion's extent fixes it, and the device
  cell is then centred on its gate (lib/ebb/template.tcl, ebb::t::bare_drain).
- gencell's pfet well surround (ruleset `sub_surround`, 0.18 um) is counted from the gate poly's end,
  0.31 um past the diffusion; with the kit's nwell edge at 1.305 um a wide pfet's own nwell stuck out
  of the cell's band. The parameter `sub_surround 0.05` keeps the device's well inside it.
- Two S/D contacts of neighbouring devices that overlap in part are merged by Magic but fail the kit's
  KLayout deck (licon.1, not a square); at a wider pitch one device draws a bare drain instead.
- The kit's KLayout deck measures li1 spacing corner to corner (Euclidean); Magic's drc(full) let a
  gate-contact pad 0.09 um diagonally from an S/D contact's li1 pass.
- A bench with long holds and a coarse time step (ebb::sim's leakage run) lost dff_1's state at the
  falling CLK edge at ss; the same netlist held it with a fine step. Flat PWL points after each edge
  force fine steps through it.
- netgen's W/L tolerance (1 %) is taken over the mean of the two values (tests/lvs.test, lvs-tol-1.1).
- Magic's `lef write` writes every shape of a pin's net as pin geometry (D's met1 wire too) and no
  contact. OpenROAD then put its own mcon on dff_1's D pin over the cell's D contact (ct.1 in the
  routed block); the cell's contacts are now OBS on the cut layer mcon (lib/ebb/views.tcl).
- `lef write -pinonly` gives only the label rectangle as the pin, and Magic's label over a licon shrinks
  to the part of the rectangle that is plain li1 (D's pin came out 0.12 um tall), so it is not used.
