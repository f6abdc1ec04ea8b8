* dff_1: positive-edge D flip-flop, transistor-level schematic of ebb-scan.
* Written from the circuit below, device by device; not derived from any layout.
* It is the LVS reference and the pre-layout simulation netlist.
*
* Circuit (static, tristate-inverter master-slave):
*   clkb = !CLK, clkp = !clkb                       (clock inverters I1, I2)
*   m1 = !D      while CLK is low   (master input tristate T1)
*   Each tristate inverter has its clock-gated devices on the rail side and its
*   data devices on the output side.
*   m2 = !m1                                         (master inverter I3)
*   m1 = !m2     while CLK is high  (master keeper tristate T2)
*   s1 = !m1     while CLK is high  (slave input tristate T3)
*   s2 = !s1                                         (slave inverter I4)
*   s1 = !s2     while CLK is low   (slave keeper tristate T4)
*   Q  = !s2                                         (output inverter I5; I4 and I5
*                                                     buffer the slave latch node s1)
*
* Device names are M<size group>_<k>; ebb::cell -w sets a size group's W.
* Model names are those that Magic's sky130A extraction gives the standard-cell
* device types (../shared/tool-facts.md, "Extraction names"): an nfet narrower than
* 0.42 um is sky130_fd_pr__special_nfet_01v8, as in the kit's own CDL.
* W and L are in um (the combined model library sets scale 1u).

.subckt dff_1 CLK D VGND VNB VPB VPWR Q
* I1: clkb = !CLK
XMmn_clk_1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_clk_1 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* I2: clkp = !clkb
XMmn_clk_2 clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_clk_2 clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* T1: m1 = !D while CLK low (enable devices on the rail side, data devices on the output side)
XMmp_in_1 a1 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_in_2 m1 D a1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmn_in_1 m1 D b1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_in_2 b1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I3: m2 = !m1
XMmn_m_1 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_m_1 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* T2: m1 = !m2 while CLK high (keeper)
XMmp_fb_1 a2 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_fb_2 m1 m2 a2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmn_fb_1 m1 m2 b2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_fb_2 b2 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* T3: s1 = !m2 while CLK high
XMmp_s_1 a3 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_s_2 s1 m1 a3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmn_s_1 s1 m1 b3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_s_2 b3 clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I4: s2 = !s1
XMmn_s2_1 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMmp_s2_1 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* T4: s1 = !s2 while CLK low (keeper)
XMmp_fb_3 a4 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_fb_4 s1 s2 a4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmn_fb_3 s1 s2 b4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_fb_4 b4 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I5: Q = !s1
XMmn_out_1 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMmp_out_1 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ends dff_1
