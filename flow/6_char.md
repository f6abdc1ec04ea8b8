# Step 6: characterisation (part `char`, sign-off gate 4)

Run: `make char` (every cell of CELLS), or `tclsh flow/6_char.tcl dff_1 -corners {tt ss}`, or inside Magic
`ebb::sim dff_1 -corners {tt ss}`. Input: the RC netlist `build/dff_1/4_rc/dff_1.rc.spice` (a missing or
empty netlist, or one whose `.subckt dff_1` ports are not `CLK D VGND VNB VPB VPWR Q` in this order, is an
error; there is no fallback). `-netlist FILE` names another netlist (the tests use `cells/dff_1.spice`).

Output: `build/dff_1/6_char/<corner>.dict` (every figure, units ns, pF, pJ, nW), the Liberty files
`build/dff_1/7_views/dff_1__tt_025C_1v80.lib` and `dff_1__ss_100C_1v60.lib` (libraries
`ebb_scan__tt_025C_1v80`, `ebb_scan__ss_100C_1v60`) and `build/dff_1/7_views/dff_1.v`. The committed copies are in
`views/`. `-reuse 1` rewrites the views from existing dicts without simulating.

## Method (lib/ebb/sim.tcl)
- One ngspice process per corner (`ngspice -p`, `set num_threads=1`, OMP_NUM_THREADS=1), corners as two tclsh
  workers in parallel. tt: models section tt, 25 C, 1.80 V; ss: section ss, 100 C, 1.60 V.
- Each run alters the PWL sources and the load capacitor, runs `tran` with a fixed maximum step (2 ps), writes
  the waveforms with `wrdata`; Tcl measures them. When ngspice stops with "Timestep too small" at a PWL
  corner, the run is repeated with a 3 %, 6 %, then 9 % smaller step (at most 3 retries; the count is in the
  dict as `tran_retries`).
- Thresholds as in the kit's sky130_fd_sc_hd Liberty header: delays 50 %-50 %, transitions 20-80 %,
  `slew_derate_from_library` 1.0; an input slew S is a linear ramp of S/0.6 rail to rail.
- Tables: CLK-to-Q and Q transition over CLK slew {0.01, 0.1224745, 0.6507428} ns x Q load {0.0005, 0.0034346,
  0.0235923} pF (points of the kit's own dfxtp_1 tables, so the two can be compared entry by entry).
- Setup and hold, D rising and falling, over CLK slew x D slew {0.01, 0.5} x {0.01, 0.5} ns, Q load 0.0034346 pF:
  bisection of the D edge, 12 halvings of the bracket (setup -0.6..1.5 ns, hold -1.0..1.0 ns) after both ends
  were simulated and found fail/pass. A trial passes when Q reaches the captured value with a CLK-to-Q delay of at
  most 1.10 times the delay with D at the passing bracket end (10 % pushout), and holds it to the end of the run.
  The passing end is written.
- Clock energy: energy from VPWR/VPB over the CLK rising and falling edge with D constant and Q not switching,
  the greater of D = 0 and D = 1. Q internal energy: the CLK rising edge at which Q switches, less half of
  C(load) VPWR^2 per transition.
- Pin capacitance: charge from the CLK or D source over one edge divided by VPWR, at the smallest slew.
- Leakage: one long transient through the eight (CLK, D, Q) states, each held 200 us; the supply current is read
  180 us into each state. `cell_leakage_power` is the mean of the eight.
- The Verilog model (`lib/ebb/liberty.tcl`, `write_verilog`) parses the tt Liberty file and takes CLK-to-Q at the
  first CLK slew and the middle load, and setup and hold at the first index of both slews, each the greater of
  the rise and fall constraint.

## Time
`tclsh flow/6_char.tcl dff_1 -corners "tt ss" -jobs 2` on the RC netlist: 340-400 s per corner, both corners
at once (224 constraint runs per corner), on this machine shared with other jobs. `tests/char.test`: about 90 s.

## Figures at tt beside the kit's dfxtp_1
Made by `make BUILD=/tmp/chx/fresh char` (cell, RC extraction and characterisation from scratch) at commit
404959a, corner tt; the same figures as views/dff_1__tt_025C_1v80.lib of commit 9c6d2a6 (one leakage digit
differs). The kit's column is read from its sky130_fd_sc_hd__tt_025C_1v80.lib at the same index points: it is
the kit's Liberty, not the kit cell run through this bench (see ../shared/tool-facts.md on how far those differ).

| figure (CLK slew 0.01 ns, Q load 0.0034346 pF unless noted) | dff_1 | dfxtp_1 (kit Liberty) |
|---|---|---|
| area, um2 | 40.04 (7.36 x 5.44) | 20.02 (7.36 x 2.72) |
| CLK-to-Q rise / fall, ns | 0.443 / 0.414 | 0.291 / 0.281 |
| CLK-to-Q rise / fall, CLK slew 0.1224745 ns, ns | 0.484 / 0.456 | 0.333 / 0.323 |
| Q rise / fall transition, ns | 0.096 / 0.093 | 0.048 / 0.031 |
| setup D rise / fall (CLK and D slew 0.01 ns), ns | 0.040 / 0.174 | 0.051 / 0.103 |
| hold D rise / fall (CLK and D slew 0.01 ns), ns | -0.024 / -0.007 | -0.029 / -0.047 |
| setup D rise / fall (CLK and D slew 0.5 ns), ns | 0.053 / 0.218 | 0.084 / 0.200 |
| hold D rise / fall (CLK and D slew 0.5 ns), ns | -0.030 / -0.060 | -0.060 / -0.141 |
| CLK internal energy rise + fall (D constant), pJ | 0.0280 + 0.0289 = 0.0568 | 0.0178 + 0.0227 = 0.0405 |
| CLK capacitance rise / fall, pF | 0.00187 / 0.00186 | 0.00188 / 0.00171 |
| D capacitance rise / fall, pF | 0.00195 / 0.00194 | 0.00167 / 0.00168 |
| cell_leakage_power, nW | 0.0445 | 0.0084 |

At ss (100 C, 1.60 V) the simulated leakage, 0.049 nW, is close to tt's: a single off nfet (W 0.42, L 0.15) in
these models leaks 1.8 pA at tt 25 C, 4.9 pA at tt 100 C and 1.7 pA at ss 100 C, 1.6 V (ngspice `op`, run here).
