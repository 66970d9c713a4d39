* ------------------------------------------------------------------------------
* nand2.spice : NAND2 with a series pull-down stack
* ------------------------------------------------------------------------------

.subckt co12t_nand2_1 A B Y VPWR VGND VPB VNB
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNA Y A m VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XMNB m B VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
