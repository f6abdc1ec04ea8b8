# lat.tcl -- recipe of the family lat: a positive-level D latch (ports CLK D Q; Q follows D
# while CLK is high).  A test input (tests/recipe.test), not a product cell: it shows that a
# second family is drawn by lib/ebb/cell.tcl from data alone.  Format as in cells/dff.tcl.
# The circuit is the hand-written schematic lat_1.spice beside this file: clock inverter I1
# (clkb), input tristate T1 (m1 = !D while CLK is high), inverter I3 (m2), keeper T2
# (m1 = !m2 while CLK is low), output inverter I4 (Q = !m1).  CLK gates T1's nfet and T2's
# pfet directly; only clkb is made.
#
# Columns, rows Bn Bp | Tp Tn:
#   0  I3 (gate m1)                  | I4 (gate m1): one poly line through all four rows
#   1  T1 clock n, T2 clock p (CLK)  | I1 (gate CLK): one poly line through all four rows
#   2  T1 data n (D), T2 data p (m2) | -
#   3  T2 data n (m2), T1 data p (D) | -
#   4  T2 clock n, T1 clock p (clkb) | -: the clkb poly runs under the middle rail to its
#                                        gate contact in the top half, where I1's output is
# Shared nodes: VGND/VPWR between columns 0-1 (both halves), m1 between 2-3, bare stack nodes
# b1/a2 (1-2) and b2/a1 (3-4).

set r [dict create]
dict set r ports {CLK D VGND VNB VPB VPWR Q}
dict set r outputs {Q}
dict set r drives {1}
dict set r sites 8
dict set r sizes {
    mn_clk 0.42 mp_clk 0.64  mn_in 0.42 mp_in 0.59  mn_m 0.42 mp_m 0.59
    mn_fb 0.42  mp_fb 0.59   mn_out 0.60 mp_out 0.89
}
dict set r devices {
    XMmn_clk_1 mn_clk XMmp_clk_1 mp_clk
    XMmn_in_1 mn_in XMmn_in_2 mn_in XMmp_in_1 mp_in XMmp_in_2 mp_in
    XMmn_m_1 mn_m XMmp_m_1 mp_m
    XMmn_fb_1 mn_fb XMmn_fb_2 mn_fb XMmp_fb_1 mp_fb XMmp_fb_2 mp_fb
    XMmn_out_1 mn_out XMmp_out_1 mp_out
}
dict set r rows {
    B {
        n { {XMmn_m_1 m1 m2 VGND}      {XMmn_in_2 CLK VGND b1}   {XMmn_in_1 D b1 m1}
            {XMmn_fb_1 m2 m1 b2}       {XMmn_fb_2 clkb b2 VGND} }
        p { {XMmp_m_1 m1 m2 VPWR}      {XMmp_fb_1 CLK VPWR a2}   {XMmp_fb_2 m2 a2 m1}
            {XMmp_in_2 D m1 a1}        {XMmp_in_1 clkb a1 VPWR} }
    }
    T {
        p { {XMmp_out_1 m1 Q VPWR}     {XMmp_clk_1 CLK VPWR clkb}  -  -  - }
        n { {XMmn_out_1 m1 Q VGND}     {XMmn_clk_1 CLK VGND clkb}  -  -  - }
    }
}
# least pitches beyond the derived ones, taken from the bottom half of cells/dff.tcl (its
# columns 0-4 hold the same kinds of node): 0-1 room for column 0's gate contact, right of the
# gate since m2's li1 strip runs left of it, clear of column 1's poly (the engine then draws
# I3's rail side bare); 1-2 and 3-4 room for m2's li1 through the bare nodes.  Tried with the
# other values kept, gap 0 at 0.56 um gave poly.2 (head to column 1's poly) and li.3 (the pins
# stand at fixed x while columns 1-4 moved left) in both tools; 0.58 gave li.3 alone (runs on
# a copy of the engine at b2baee8 with two trial changes, bare_drain's extent and nsdm/psdm
# edges at 1.015/1.355 um, before 00f42cc and d4dc165 made such changes; not re-run since).
# Width 0.50 + 0.60 + 0.63 + 0.44 + 0.72 + 0.50 = 3.39 um: 8 sites (3.68 um).
dict set r gaps {0 0.60 1 0.63 3 0.72}
# gate contacts {COLUMN ROW ZONE DX Y ?ORIENT?} (y for the bottom half, mirrored in zone T).
# One per poly segment: column 0 (m1) and column 1 (CLK) carry all four rows on one segment
# each, so each has a single contact in zone B; column 4's clkb segment (Bn Bp) has its
# contact in zone T, at the height of the clkb wire from I1.
dict set r heads {
    {0 Bn B 0.12 1.49}   {1 Bn B 0 1.05}
    {2 Bn B -0.12 0.97}  {2 Bp B -0.12 1.535}  {3 Bn B 0.12 0.97}  {3 Bp B 0.12 1.535}
    {4 Bn T 0 1.2}
}
# wires (format of cells/dff.tcl).  Bottom: m1 on met1 from the m1 node (2-3) to the column-0
# gate contact; D and m2 to their crossed gate contacts of columns 2 and 3 (as in the dff's
# master).  Top: clkb on li1 from I1's output node straight to the column-4 gate contact; the
# n and p S/D of that node are joined by the engine's li1 strip.
dict set r wires {
    {m1  m1   B 1.34  {sd 2 r n} {h 0 Bn}}
    {m1  D    B 0.97  {h 2 Bn} {c 3 0.21}}
    {m1v D    B {c 3 0.21} 0.97 1.535}
    {m1  D    B 1.535 {mc 3 0.21}}
    {li  D    B 1.535 {h 3 Bp} {c 3 0.21}}
    {m1  m2   B 2.225 {sd 0 l p} {mc 2 -0.46} {mc 3 0.55}}
    {liv m2   B {c 2 -0.46} 1.535 2.225}
    {li  m2   B 1.535 {c 2 -0.46} {h 2 Bp}}
    {liv m2   B {c 3 0.55} 0.97 2.225}
    {li  m2   B 0.97  {c 3 0.55} {h 3 Bn}}
    {li  clkb T 1.2   {sd 1 r n} {h 4 Bn}}
}
# pin shapes (li1) {NAME HALF x1 y1 x2 y2}: CLK on the column-1 gate contact (grid point
# 1.15, 1.19), D on the column-2 contact (1.61, 0.85), Q on I4's output node (0.23, 4.25).
dict set r pins {
    {CLK B 1.015 0.885 1.235 1.275}
    {D   B 1.525 0.765 1.695 1.135}
    {Q   T 0.145 1.105 0.365 1.275}
}
