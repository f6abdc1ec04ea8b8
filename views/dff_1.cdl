* CDL of dff_1, written by ebb::views (lib/ebb/views.tcl) from the hand-written schematic cells/dff_1.spice.
* Style of the kit's sky130_fd_sc_hd CDL: M devices, short model names, m=1 ... mult=1.

.SUBCKT dff_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
Mmn_clk_1 clkb CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmp_clk_1 clkb CLK VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15 mult=1
Mmn_clk_2 clkp clkb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmp_clk_2 clkp clkb VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15 mult=1
Mmp_in_1 a1 clkp VPWR VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmp_in_2 m1 D a1 VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmn_in_1 m1 D b1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_in_2 b1 clkb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_m_1 m2 m1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmp_m_1 m2 m1 VPWR VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmp_fb_1 a2 clkb VPWR VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmp_fb_2 m1 m2 a2 VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmn_fb_1 m1 m2 b2 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_fb_2 b2 clkp VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmp_s_1 a3 clkb VPWR VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmp_s_2 s1 m1 a3 VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmn_s_1 s1 m1 b3 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_s_2 b3 clkp VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_s2_1 s2 s1 VGND VNB nfet_01v8 m=1 w=0.61 l=0.15 mult=1
Mmp_s2_1 s2 s1 VPWR VPB pfet_01v8_hvt m=1 w=0.96 l=0.15 mult=1
Mmp_fb_3 a4 clkp VPWR VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmp_fb_4 s1 s2 a4 VPB pfet_01v8_hvt m=1 w=0.59 l=0.15 mult=1
Mmn_fb_3 s1 s2 b4 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_fb_4 b4 clkb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
Mmn_out_1 Q s2 VGND VNB nfet_01v8 m=1 w=0.61 l=0.15 mult=1
Mmp_out_1 Q s2 VPWR VPB pfet_01v8_hvt m=1 w=0.96 l=0.15 mult=1
.ENDS
