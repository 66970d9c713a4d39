* ------------------------------------------------------------------------------
* garbled_resistor.spice : resistor line with one node
* ------------------------------------------------------------------------------

.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
XMP Y A__1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
R0 A
.ends
