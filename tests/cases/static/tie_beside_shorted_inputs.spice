* ------------------------------------------------------------------------------
* tie_beside_shorted_inputs.spice : tie beside an inverter on joined inputs
* ------------------------------------------------------------------------------

.subckt co12t_tieinv_1 A B Y HI LO VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XTN LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
R0 A B 10.0
.ends
