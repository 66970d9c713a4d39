* co12t_xor2_1 drawn as transmission gates
.subckt co12t_xor2_1 A B X VPWR VGND VPB VNB
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 X AN B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 X A BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 X AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends co12t_xor2_1
