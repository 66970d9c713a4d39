* ------------------------------------------------------------------------------
* xor2.spice : static XOR2 of twelve transistors
* ------------------------------------------------------------------------------

.subckt co12t_xor2_1 A B X VPWR VGND VPB VNB
XMPA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNA An A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNB Bn B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 p An VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMP2 p Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMP3 X A p VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMP4 X B p VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XMN1 X A m VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XMN2 X Bn m VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XMN3 m B VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XMN4 m An VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
