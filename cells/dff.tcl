# dff.tcl -- recipe of the family dff: a positive-edge D flip-flop (ports CLK D Q).
# The circuit is the hand-written schematic cells/dff_1.spice; this recipe says where its
# devices go and how they are wired (lib/ebb/cell.tcl draws it, lib/ebb/template.tcl
# holds the template).  Columns are 1.00 um apart, column c's gate at x = 0.55 + c.
#
# Bottom half (B), left to right:
#   0 I1 clock inverter  CLK -> clkb        4 I3 master inverter  m1 -> m2
#   1 I2 clock inverter  clkb -> clkp       5 T2 data devices (m2), output m1
#   2 T1 clock-gated devices (clkb, clkp)   6 T2 clock-gated devices (clkp, clkb)
#   3 T1 data devices (D), output m1
# Top half (T), left to right:
#   0 I5 output inverter s1 -> Q            3 T4 clock-gated devices (clkb, clkp)
#   1 I4 slave inverter  s1 -> s2           4 T3 clock-gated devices (clkp, clkb)
#   2 T4 data devices (s2), output s1       5 T3 data devices (m2), output s1
# met1 tracks per half: t0 over the nfets, t1 at the nfet gate contacts, t2 at the pfet
# gate contacts, t3 over the pfets.  clkb, clkp and m2 cross to the top half on met2.

set r [dict create]
dict set r ports {CLK D VGND VNB VPB VPWR Q}
dict set r drives {1}
dict set r width 7.36
# size groups and default widths (um), as in cells/dff_1.spice.  The template allows nfets
# of 0.36-0.42 um and pfets of 0.42-0.64 um (0.59 um in ta columns), in gencell's 0.01 um
# steps.  mp_clk sits below the limit so that the clock inverter can be drawn wider.
dict set r sizes {
    mn_clk 0.42 mp_clk 0.60  mn_in 0.42 mp_in 0.59  mn_m 0.42 mp_m 0.64
    mn_fb 0.36  mp_fb 0.42   mn_s 0.42  mp_s 0.59   mn_s2 0.42 mp_s2 0.42
    mn_out 0.42 mp_out 0.64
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
# columns: kind inv/tb have a common gate, an output side (out) and the pad on the other
# side; kind ta has separate gates, a bridge side (br) and a pad side.
dict set r columns {
    {half B c 0 kind inv n XMmn_clk_1 p XMmp_clk_1 out r pad l}
    {half B c 1 kind inv n XMmn_clk_2 p XMmp_clk_2 out r pad l}
    {half B c 2 kind ta  n XMmn_in_2  p XMmp_in_1  br r  pad l}
    {half B c 3 kind tb  n XMmn_in_1  p XMmp_in_2  out r pad l}
    {half B c 4 kind inv n XMmn_m_1   p XMmp_m_1   out r pad l}
    {half B c 5 kind tb  n XMmn_fb_1  p XMmp_fb_2  out l pad r}
    {half B c 6 kind ta  n XMmn_fb_2  p XMmp_fb_1  br l  pad r}
    {half T c 0 kind inv n XMmn_out_1 p XMmp_out_1 out r pad l}
    {half T c 1 kind inv n XMmn_s2_1  p XMmp_s2_1  out r pad l}
    {half T c 2 kind tb  n XMmn_fb_3  p XMmp_fb_4  out l pad r}
    {half T c 3 kind ta  n XMmn_fb_4  p XMmp_fb_3  br l  pad l}
    {half T c 4 kind ta  n XMmn_s_2   p XMmp_s_1   br r  pad r}
    {half T c 5 kind tb  n XMmn_s_1   p XMmp_s_2   out r pad l}
}
# li1 bridges joining the middle nodes of each tristate's stacks (a1/b1 ... a4/b4)
dict set r bridges {{B 2 3} {B 5 6} {T 2 3} {T 4 5}}
# wires: met1 tracks with mcons at terminals ({c @ dx}: a point without mcon),
# met2 spines with via1 at each listed track, li1 paths.
dict set r wires {
    {track B t1 clkb {0 out} {1 g} {2 gn}}
    {track B t2 clkp {1 out} {2 gp}}
    {track B t3 clkb {0 out} {3 @ 0.30} {6 @ 0.25}}
    {track B t0 clkp {1 out} {4 @ 0.25} {6 @ -0.30}}
    {track B t1 m1   {3 out} {4 g} {5 out}}
    {track B t2 m2   {4 out} {5 g} {5 @ -0.25}}
    {track B t1 clkp {6 gn} {6 @ -0.30}}
    {track B t2 clkb {6 gp}}
    {spine clkb 6 0.25 {B t2} {B t3}}
    {spine clkp 6 -0.30 {B t0} {B t1}}
    {spine clkb 3 0.30 {B t3} {T t1}}
    {spine clkp 4 0.25 {B t0} {T t2} {T t1}}
    {spine m2 5 -0.25 {B t2} {T t2}}
    {track T t1 s2   {1 out} {2 g}}
    {track T t2 s1   {0 g} {1 g} {2 out}}
    {track T t3 s1   {2 out} {5 out}}
    {li clkb T {3 gn} t1 {3 @ 0.50} t1 {3 @ 0.50} t2 {4 gp} t2}
    {mcon T {3 @ 0.30} t1}
    {track T t1 clkb {3 @ 0.30}}
    {track T t2 clkp {3 gp} {4 @ 0.25}}
    {track T t1 clkp {4 gn}}
    {track T t2 m2   {5 g}}
}
# pin shapes (li1) in um, y for the half named: each covers a point of the li1 grid
# (x = 0.23 + 0.46k, y = 0.17 + 0.34k) with room for an mcon.
dict set r pins {
    {CLK B 0.135 0.90 0.465 1.615}
    {D   B 2.905 0.90 3.385 1.615}
    {Q   T 0.605 0.27 0.855 0.73}
}
