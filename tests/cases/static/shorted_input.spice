* ------------------------------------------------------------------------------
* shorted_input.spice : input joined to ground through a device
* ------------------------------------------------------------------------------

.subckt co12t_short_1 A B Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMS A B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
