* ------------------------------------------------------------------------------
* no_devices.spice : inverter with capacitors only
* ------------------------------------------------------------------------------

.subckt co12t_inv_1 A Y VPWR VGND VPB VNB
C0 A VGND 1e-16
C1 Y VGND 1e-16
.ends
