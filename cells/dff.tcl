# dff.tcl -- recipe of the family dff: a positive-edge D flip-flop (ports CLK D Q), on the
# dense template (lib/ebb/template.tcl, drawn by lib/ebb/cell.tcl).
# The circuit is the hand-written schematic cells/dff_1.spice: clock inverters I1 (clkb)
# and I2 (clkp), master input tristate T1 (m1 = !D while CLK is low), master inverter I3
# (m2), master keeper T2, slave input tristate T3 (s1 = !m1 while CLK is high), slave
# inverter I4 (s2), slave keeper T4, output inverter I5 (Q = !s2): the slave node s1 drives
# I4 alone, and I4 drives I5, as the kit's dfxtp_1 buffers its output.
#
# Columns (x from the nets, lib/ebb/cell.tcl ebb::cell_::plan), rows Bn Bp | Tp Tn.  The
# clock-gated devices of the four tristates are paired across rows so that columns 1 and 4
# each carry one clock on one poly line through all four rows (the only way a net crosses the
# middle rail), and the data devices take columns 2 and 3:
#   0  I3 (gate m1, m2 on the left edge)               | - (I3's m1 line runs on up to the
#                                                          top zone: m1 crosses the middle here)
#   1  T1 n clock, T2 p clock | T3 p clock, T4 n clock: clkb on one line
#   2  T1 n data (D), T2 p data (m2) | T3 p data (m1), T4 n data (s2)
#   3  T2 n data (m2), T1 p data (D) | T4 p data (s2), T3 n data (m1)
#   4  T2 n clock, T1 p clock | T4 p clock, T3 n clock: clkp on one line
#   5  I2 (gate clkb, clkp on its right)                | I4 (gate s1, s2 on its right)
#   6  after a diffusion break: I1 (gate CLK)           | I5 (gate s2, Q on its right)
# Shared nodes: VGND/VPWR between columns 0-1 (bottom) and 4-5; m1 (bottom) and s1 (top)
# between 2-3; bare stack nodes between 1-2 and 3-4.  D and m2 cross in the bottom zone, s2
# and m1 in the top zone: m2 (m1) goes round on the met1 track over the pfet row and down
# through the bare nodes on li1.  Sizes tried, and why 11 sites: reports/dff_1_layout.md.

set r [dict create]
dict set r ports {CLK D VGND VNB VPB VPWR Q}
dict set r outputs {Q}
dict set r drives {1}
dict set r sites 11
# size groups and default widths (um), as in cells/dff_1.spice.  A stack (one tristate's
# devices of one type) is one group: its bare node joins two devices of one W.
dict set r sizes {
    mn_clk 0.42 mp_clk 0.64  mn_in 0.42 mp_in 0.59  mn_m 0.42 mp_m 0.59
    mn_fb 0.42  mp_fb 0.59   mn_s 0.42  mp_s 0.59   mn_s2 0.61 mp_s2 0.96
    mn_out 0.61 mp_out 0.96
}
# device -> size group
dict set r devices {
    XMmn_clk_1 mn_clk XMmp_clk_1 mp_clk XMmn_clk_2 mn_clk XMmp_clk_2 mp_clk
    XMmn_in_1 mn_in XMmn_in_2 mn_in XMmp_in_1 mp_in XMmp_in_2 mp_in
    XMmn_m_1 mn_m XMmp_m_1 mp_m
    XMmn_fb_1 mn_fb XMmn_fb_2 mn_fb XMmp_fb_1 mp_fb XMmp_fb_2 mp_fb
    XMmn_s_1 mn_s XMmn_s_2 mn_s XMmp_s_1 mp_s XMmp_s_2 mp_s
    XMmn_s2_1 mn_s2 XMmp_s2_1 mp_s2
    XMmn_fb_3 mn_fb XMmn_fb_4 mn_fb XMmp_fb_3 mp_fb XMmp_fb_4 mp_fb
    XMmn_out_1 mn_out XMmp_out_1 mp_out
}
# rows: one entry per column, {DEVICE GATE LEFT RIGHT} or -
dict set r rows {
    B {
        n { {XMmn_m_1 m1 m2 VGND}      {XMmn_in_2 clkb VGND b1}  {XMmn_in_1 D b1 m1}
            {XMmn_fb_1 m2 m1 b2}       {XMmn_fb_2 clkp b2 VGND}  {XMmn_clk_2 clkb VGND clkp}
            {XMmn_clk_1 CLK clkb VGND} }
        p { {XMmp_m_1 m1 m2 VPWR}      {XMmp_fb_1 clkb VPWR a2}  {XMmp_fb_2 m2 a2 m1}
            {XMmp_in_2 D m1 a1}        {XMmp_in_1 clkp a1 VPWR}  {XMmp_clk_2 clkb VPWR clkp}
            {XMmp_clk_1 CLK clkb VPWR} }
    }
    T {
        p { -                          {XMmp_s_1 clkb VPWR a3}   {XMmp_s_2 m1 a3 s1}
            {XMmp_fb_4 s2 s1 a4}       {XMmp_fb_3 clkp a4 VPWR}  {XMmp_s2_1 s1 VPWR s2}
            {XMmp_out_1 s2 VPWR Q} }
        n { -                          {XMmn_fb_4 clkb VGND b4}  {XMmn_fb_3 s2 b4 s1}
            {XMmn_s_1 m1 s1 b3}        {XMmn_s_2 clkp b3 VGND}   {XMmn_s2_1 s1 VGND s2}
            {XMmn_out_1 s2 VGND Q} }
    }
}
# least pitches beyond the derived ones: room for the gate contacts and for the li1 that
# passes through the bare nodes of columns 1-2 and 3-4.  Columns 0-1 and 4-5 are wider than
# a plain shared contact, so there the inverter draws a bare drain and the tristate keeps
# the contact (lib/ebb/cell.tcl).
dict set r gaps {0 0.60 1 0.63 3 0.72 4 0.65}
# gate contacts {COLUMN ROW ZONE DX Y ?ORIENT?}: y for the bottom half (mirrored in zone T)
dict set r heads {
    {0 Bn B 0.12 1.49}   {0 Bn T 0 1.3}       {1 Bn B 0 1.05}
    {2 Bn B -0.12 0.97}  {2 Bp B -0.12 1.535}  {3 Bn B 0.12 0.97}  {3 Bp B 0.12 1.535}
    {4 Bn B 0.17 1.485}  {5 Bn B -0.2 0.97 hh} {6 Bn B 0.12 1.19}
    {6 Tn T -0.2 1.165 vh}
    {2 Tn T -0.12 0.97}  {2 Tp T -0.12 1.535}  {3 Tn T 0.12 0.97}  {3 Tp T 0.12 1.535}
    {5 Tn T -0.12 1.165}
}
# wires: {m1|li NET HALF Y TERMINAL ...}, {m1v|liv NET HALF POINT Y1 Y2}
# (lib/ebb/cell.tcl ebb::cell_::term); y for the bottom half, mirrored for T.
# Bottom: m1 runs left on met1 to I3; D joins its two gate contacts with a met1 jog right of
# the m1 strip; m2 runs on the met1 track over the pfet row, down through the bare nodes
# (li1) to its two gate contacts; clkb reaches column 1 on the track over the nfet row.
# Top: s1 runs straight across on met1; s2 reaches column 2 on the track over the nfet row
# and column 3 on met1; m2 as in the bottom.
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
    {m1  clkb B 0.495 {mc 2 -0.46} {sd 6 l n}}
    {liv clkb B {c 2 -0.46} 0.495 0.97}
    {li  clkb B 0.97  {c 2 -0.46} {h 1 Bn}}
    {m1  clkb B 0.97  {h 5 Bn} {sd 6 l n}}
    {m1  clkp B 1.485 {h 4 Bn} {sd 5 r n}}
    {m1  s1   T 1.165 {sd 2 r n} {h 5 Tn}}
    {li  s2   T 1.165 {sd 5 r n} {h 6 Tn}}
    {m1  s2   T 1.535 {h 3 Tp} {sd 5 r n}}
    {m1  s2   T 0.495 {mc 2 -0.46} {sd 5 r n}}
    {liv s2   T {c 2 -0.46} 0.495 0.97}
    {li  s2   T 0.97  {c 2 -0.46} {h 2 Tn}}
    {m1  m1   T 2.225 {mc 0 0} {mc 2 -0.46} {mc 3 0.55}}
    {liv m1   T {c 0 0} 1.3 2.225}
    {liv m1   T {c 2 -0.46} 1.535 2.225}
    {li  m1   T 1.535 {c 2 -0.46} {h 2 Tp}}
    {liv m1   T {c 3 0.55} 0.97 2.225}
    {li  m1   T 0.97  {c 3 0.55} {h 3 Tn}}
}
# pin shapes (li1) {NAME HALF x1 y1 x2 y2}, y for the half named: each holds an mcon on a
# point of the li1 grid (x = 0.23 + 0.46k, y = 0.17 + 0.34k)
dict set r pins {
    {CLK B 4.575 1.025 4.915 1.355}
    {D   B 1.525 0.765 1.695 1.135}
    {Q   T 4.675 1.105 4.915 1.275}
}
