* ------------------------------------------------------------------------------
* pseudo_nmos.spice : inverter with a grounded pull-up gate
* ------------------------------------------------------------------------------

.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
XMP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
