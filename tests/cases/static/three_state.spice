* ------------------------------------------------------------------------------
* three_state.spice : inverter with a three-state output
* ------------------------------------------------------------------------------

.subckt co12t_einv_1 A TE_B Z VPWR VGND VPB VNB
XMPE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPA p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMPZ Z TE_B p VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMNZ Z TE n VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XMNA n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
