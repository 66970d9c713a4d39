* co12t_inv_1 output rise delay at tt, second bench
* ------------------------------------------------------------------------------
* co12t_inv_1_rise_tt.sp : second bench for the inverter's rise delay
* ------------------------------------------------------------------------------

* The model library and the extracted netlist are filled in when the deck is
* run, because their paths differ between machines.
.lib "@LIBRARY@" tt
.temp 25
.include "@NETLIST@"

* Tt supply, VPB on VPWR and VNB on VGND
xdut in out vdd 0 vdd 0 co12t_inv_1
vdd  vdd 0 1.8

* The input rests high and falls every 2 ns. A 50 ps ramp between 20 % and
* 80 % is 83.333 ps from rail to rail. The second fall is measured.
vin   in  0 pulse(1.8 0 0.5n 83.333p 83.333p 0.91667n 2n)
cload out 0 5f

.option noinit

.control
tran 0.2p 3.5n 0 0.25p
wrdata wave.txt v(in) v(out)
.endc
.end
