* rc-base.rc.spice -- the parasitic form of rc-base.c.spice, written for tests/rc.test:
* net A split by a resistor into A and A.n0 (the device's gate), Z into Z and Z.t0,
* with each net's capacitance to VNB split over its subnodes; every net's total
* equals the C-only one (fF): A 0.5, Z 0.6, T 0.05, VGND 1.3, VNB 1.65.
.subckt tcell A Z VGND VNB
X0 Z.t0 A.n0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
R0 A A.n0 12.5
R1 Z Z.t0 8.25
C0 A Z 0.1f
C1 A VNB 0.15f
C2 A.n0 VNB 0.25f
C3 Z VNB 0.05f
C4 Z.t0 VNB 0.15f
C5 Z VGND 0.3f
C6 VGND VNB 1.0f
C7 T VNB 0.05f
.ends
