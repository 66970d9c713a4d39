* co12t_xor2_1 written for the leakage tests, with a port missing
.subckt co12t_xor2_1 A B VPWR VGND VPB VNB
X0 VGND A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends co12t_xor2_1
