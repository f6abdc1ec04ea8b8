* lat_1: positive-level D latch (transparent while CLK is high), transistor-level schematic.
* A test input of ebb-scan (tests/recipe.test), not a product cell: the second recipe drawn
* by lib/ebb/cell.tcl, written from the circuit below, device by device; not derived from any layout.
*
* Ports: CLK D VGND VNB VPB VPWR Q (the order of dff_1).
* Circuit (static, tristate-inverter latch, one clock inverter; CLK itself gates the other
* clock devices):
*   clkb = !CLK                                  (clock inverter I1)
*   m1 = !D      while CLK is high               (input tristate T1)
*   m2 = !m1                                     (inverter I3)
*   m1 = !m2     while CLK is low                (keeper tristate T2)
*   Q  = !m1                                     (output inverter I4: Q = D while transparent)
* Each tristate has its clock-gated devices on the rail side and its data devices on the
* output side.  Model names and units as in cells/dff_1.spice.

.subckt lat_1 CLK D VGND VNB VPB VPWR Q
* I1: clkb = !CLK
XMmn_clk_1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_clk_1 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* T1: m1 = !D while CLK high
XMmn_in_2 b1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_in_1 m1 D b1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_in_1 a1 clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_in_2 m1 D a1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* I3: m2 = !m1
XMmn_m_1 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_m_1 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* T2: m1 = !m2 while CLK low (keeper)
XMmn_fb_2 b2 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmn_fb_1 m1 m2 b2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMmp_fb_1 a2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMmp_fb_2 m1 m2 a2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* I4: Q = !m1
XMmn_out_1 Q m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMmp_out_1 Q m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15
.ends lat_1
