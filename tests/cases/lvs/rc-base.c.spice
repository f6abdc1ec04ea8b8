* rc-base.c.spice -- a small C-only netlist written for tests/rc.test (not extracted).
* Net totals (fF): A 0.5, Z 0.6, T 0.05, VGND 1.3, VNB 1.65.
.subckt tcell A Z VGND VNB
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 A Z 0.1f
C1 A VNB 0.4f
C2 Z VNB 0.2f
C3 Z VGND 0.3f
C4 VGND VNB 1.0f
C5 T VNB 0.05f
.ends
