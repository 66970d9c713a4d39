* ------------------------------------------------------------------------------
* latch.spice : two cross-coupled inverters with no input
* ------------------------------------------------------------------------------

.subckt co12t_latch_1 Q QN VPWR VGND VPB VNB
XMP1 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN1 Q QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 QN Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN2 QN Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
