* badports.spice: a test case for tests/char.test. The .subckt line lists CLK and D in the wrong
* order; ebb::sim must refuse it before any simulation.
.subckt dff_1 D CLK VGND VNB VPB VPWR Q
XMmn_out_1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMmp_out_1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends dff_1
