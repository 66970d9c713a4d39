* tie cell whose HI has two drivers
.subckt co12t_conb_1 HI LO VPWR VGND VPB VNB
X0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends co12t_conb_1
