* two-finger inverter written for the antenna tests, with A left off its ports
.subckt inv2 Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.1 w=0.5 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.05 ps=0.9 w=0.5 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.0 as=0.3 ps=2.0 w=1.0
+ l=0.25
C0 A Y 1e-16
.ends inv2
