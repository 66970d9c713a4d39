* ------------------------------------------------------------------------------
* extracted.spice : extracted buffer with a split internal net
* ------------------------------------------------------------------------------

.subckt co12t_buf_2 A X VPWR VGND VPB VNB
X0 x1_n A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 x1_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 X x1_n.2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1378 pd=1.57 as=0.1378 ps=1.57 w=0.52 l=0.15
X3 X x1_n.2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21
+ as=0.2226 ps=2.21 w=0.84 l=0.15
R0 x1_n x1_n.2 14.2
Cw0 A VGND 2.729e-17
Cw1 x1_n VNB 1.2e-16
Cw2 x1_n.2 VPB 8.1e-17
Cw3 VPWR X 8.507e-17
.ends co12t_buf_2
