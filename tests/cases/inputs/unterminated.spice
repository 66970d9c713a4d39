* co12t_inv_1 cut short
.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
