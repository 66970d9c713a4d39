* co12t_inv_1 DC transfer
* ------------------------------------------------------------------------------
* inv_1_dc.sp : DC transfer sweep of co12t_inv_1
* ------------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Va   a   0 0
Xdut a y vdd 0 vdd 0 co12t_inv_1

.dc Va 0 {vdd} 1m

.control
run
let supply = v(vdd)[0]
let gain   = deriv(v(y))

* threshold and unity-gain points
meas dc vm       find v(a) when v(y)=v(a)
meas dc vil      find v(a) when gain=-1 fall=1
meas dc vih      find v(a) when gain=-1 rise=1
meas dc voh      find v(y) when gain=-1 fall=1
meas dc vol      find v(y) when gain=-1 rise=1
meas dc steepest min gain

* margins, and shares of the supply
let nml          = vil - vol
let nmh          = voh - vih
let gain_peak    = abs(steepest)
let vm_fraction  = vm / supply
let nml_fraction = nml / supply
let nmh_fraction = nmh / supply
echo "nml = $&nml"
echo "nmh = $&nmh"
echo "gain_peak = $&gain_peak"
echo "vm_fraction = $&vm_fraction"
echo "nml_fraction = $&nml_fraction"
echo "nmh_fraction = $&nmh_fraction"
.endc

.end
