* co12t_conb_1 written for the leakage tests, in the form of an extraction
.subckt co12t_conb_1 HI LO VPWR VGND VPB VNB
X0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR LO HI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 HI LO 1.65e-16
.ends co12t_conb_1
