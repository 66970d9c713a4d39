* co12t_inv_1 with wire resistance
.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
X0 Y A__1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 Y A__2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.84 l=0.15
R0 A A__1 12.5
R1 A__1 A__2 8.0
C0 A VGND 1e-16
.ends co12t_inv_1
