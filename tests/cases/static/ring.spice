* ------------------------------------------------------------------------------
* ring.spice : ring of three inverters with no input
* ------------------------------------------------------------------------------

.subckt co12t_ring_1 X VPWR VGND VPB VNB
XMP1 a X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN1 a X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN2 b a VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 X b VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN3 X b VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
