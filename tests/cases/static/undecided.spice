* ------------------------------------------------------------------------------
* undecided.spice : buffer whose first stage has no pull-up
* ------------------------------------------------------------------------------

.subckt co12t_buf_2 A X VPWR VGND VPB VNB
XMN1 n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMN2 X n VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
