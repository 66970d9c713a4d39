* tie cell whose pull-up gate sits on an inner net
.subckt co12t_conb_1 HI LO VPWR VGND VPB VNB
X0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends co12t_conb_1
