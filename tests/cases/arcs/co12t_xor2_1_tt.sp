* co12t_xor2_1 arc delays and transitions at tt, second deck
* ------------------------------------------------------------------------------
* co12t_xor2_1_tt.sp : second deck for the xor's arcs at tt
* ------------------------------------------------------------------------------

* The model library and the extracted netlist are filled in when the deck is
* run, because their paths differ between machines.
.lib "@LIBRARY@" tt
.temp 25
.include "@NETLIST@"

* Supply
vdd vdd 0 1.8

* One cell per switching input and side level. The side input is tied to a
* rail, so every instance has its own output and load.
xa_b0 a   0   x_b0 vdd 0 vdd 0 co12t_xor2_1
xa_b1 a   vdd x_b1 vdd 0 vdd 0 co12t_xor2_1
xb_a0 0   b   x_a0 vdd 0 vdd 0 co12t_xor2_1
xb_a1 vdd b   x_a1 vdd 0 vdd 0 co12t_xor2_1

cload_b0 x_b0 0 5f
cload_b1 x_b1 0 5f
cload_a0 x_a0 0 5f
cload_a1 x_a1 0 5f

* Both switching inputs rest low and go through two cycles, holding each level
* for 2 ns. Each ramp is 50 ps from 20 % to 80 %, so 83.333 ps from rail to
* rail. Only the second rise and the second fall are measured, because the
* first leaves rest.
*
* Nodes m and p follow the output through one pass device and keep settling
* in subthreshold long after the output has reached its rail. An edge that
* drives the output through one of them is slower the longer the level before
* it was held, so the hold time is part of what is measured.
.param ramp   = {50p / 0.6}
.param hold   = 2n
.param period = {2 * (hold + ramp)}
va a 0 pulse(0 1.8 0.2n {ramp} {ramp} {hold} {period})
vb b 0 pulse(0 1.8 0.2n {ramp} {ramp} {hold} {period})

.option noinit

.control
tran 0.25p 7.2n 0 0.25p

* A switches, B low, X follows A
meas tran a_rise_b0_delay trig v(a) val=0.9 rise=2 targ v(x_b0) val=0.9 rise=2
meas tran a_rise_b0_trans trig v(x_b0) val=0.36 rise=2 targ v(x_b0) val=1.44 rise=2
meas tran a_fall_b0_delay trig v(a) val=0.9 fall=2 targ v(x_b0) val=0.9 fall=2
meas tran a_fall_b0_trans trig v(x_b0) val=1.44 fall=2 targ v(x_b0) val=0.36 fall=2

* A switches, B high, X opposes A
meas tran a_rise_b1_delay trig v(a) val=0.9 rise=2 targ v(x_b1) val=0.9 fall=2
meas tran a_rise_b1_trans trig v(x_b1) val=1.44 fall=2 targ v(x_b1) val=0.36 fall=2
meas tran a_fall_b1_delay trig v(a) val=0.9 fall=2 targ v(x_b1) val=0.9 rise=2
meas tran a_fall_b1_trans trig v(x_b1) val=0.36 rise=2 targ v(x_b1) val=1.44 rise=2

* B switches, A low, X follows B
meas tran b_rise_a0_delay trig v(b) val=0.9 rise=2 targ v(x_a0) val=0.9 rise=2
meas tran b_rise_a0_trans trig v(x_a0) val=0.36 rise=2 targ v(x_a0) val=1.44 rise=2
meas tran b_fall_a0_delay trig v(b) val=0.9 fall=2 targ v(x_a0) val=0.9 fall=2
meas tran b_fall_a0_trans trig v(x_a0) val=1.44 fall=2 targ v(x_a0) val=0.36 fall=2

* B switches, A high, X opposes B
meas tran b_rise_a1_delay trig v(b) val=0.9 rise=2 targ v(x_a1) val=0.9 fall=2
meas tran b_rise_a1_trans trig v(x_a1) val=1.44 fall=2 targ v(x_a1) val=0.36 fall=2
meas tran b_fall_a1_delay trig v(b) val=0.9 fall=2 targ v(x_a1) val=0.9 rise=2
meas tran b_fall_a1_trans trig v(x_a1) val=0.36 rise=2 targ v(x_a1) val=1.44 rise=2
.endc
.end
