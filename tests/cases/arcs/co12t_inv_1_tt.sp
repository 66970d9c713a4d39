* co12t_inv_1 arc delays and transitions at tt, second deck
* ------------------------------------------------------------------------------
* co12t_inv_1_tt.sp : second deck for the inverter's arcs at tt
* ------------------------------------------------------------------------------

* The model library and the extracted netlist are filled in when the deck is
* run, because their paths differ between machines.
.lib "@LIBRARY@" tt
.temp 25
.include "@NETLIST@"

* Supply and cell
vdd   vdd 0 1.8
xdut  a y vdd 0 vdd 0 co12t_inv_1
cload y 0 5f

* The input rests low and goes through two cycles, holding each level for
* 2 ns. Each ramp is 50 ps from 20 % to 80 %, so 83.333 ps from rail to rail.
* Only the second rise and the second fall are measured, because the first
* leaves rest.
.param ramp   = {50p / 0.6}
.param hold   = 2n
.param period = {2 * (hold + ramp)}
va a 0 pulse(0 1.8 0.2n {ramp} {ramp} {hold} {period})

.option noinit

.control
tran 0.25p 7.2n 0 0.25p

* Input rise, output fall
meas tran a_rise_none_delay trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=2
meas tran a_rise_none_trans trig v(y) val=1.44 fall=2 targ v(y) val=0.36 fall=2

* Input fall, output rise
meas tran a_fall_none_delay trig v(a) val=0.9 fall=2 targ v(y) val=0.9 rise=2
meas tran a_fall_none_trans trig v(y) val=0.36 rise=2 targ v(y) val=1.44 rise=2
.endc
.end
