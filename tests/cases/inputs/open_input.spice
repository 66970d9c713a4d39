* co12t_inv_1 whose input reaches nothing
.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
X0 Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 Y N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends co12t_inv_1
