* ------------------------------------------------------------------------------
* ties4.spice : 4 ties, 8 gate nets in feedback
* ------------------------------------------------------------------------------

.subckt co12t_ties4_1 HI1 LO1 HI2 LO2 HI3 LO3 HI4 LO4 VPWR VGND VPB VNB
XMP1 HI1 LO1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN1 LO1 HI1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 HI2 LO2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN2 LO2 HI2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 HI3 LO3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN3 LO3 HI3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 HI4 LO4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN4 LO4 HI4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
