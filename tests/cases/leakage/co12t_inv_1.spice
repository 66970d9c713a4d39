* co12t_inv_1 written for the leakage tests, in the form of an extraction
.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1378 pd=1.57 as=0.1378 ps=1.57 w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Cw0 A VGND 2.8e-17
.ends co12t_inv_1
