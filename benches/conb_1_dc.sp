* co12t_conb_1 DC output levels under load
* ------------------------------------------------------------------------------
* conb_1_dc.sp : tie outputs against a DC load in each direction
* ------------------------------------------------------------------------------

.param load = 1u

Vdd vdd 0 {vdd}

* one cell for each load, its other output open
Xhi_sink   hi_sink   lo_a      vdd 0 vdd 0 co12t_conb_1
Xhi_source hi_source lo_b      vdd 0 vdd 0 co12t_conb_1
Xlo_source hi_c      lo_source vdd 0 vdd 0 co12t_conb_1
Xlo_sink   hi_d      lo_sink   vdd 0 vdd 0 co12t_conb_1

* loads, drawn out of or driven into the output
Ihi_sink   hi_sink   0         {load}
Ihi_source 0         hi_source {load}
Ilo_source 0         lo_source {load}
Ilo_sink   lo_sink   0         {load}

.control
op

* levels, and the move of each output in the direction of its load
let hi_sink_v    = v(hi_sink)
let hi_source_v  = v(hi_source)
let lo_source_v  = v(lo_source)
let lo_sink_v    = v(lo_sink)
let hi_sink_mv   = 1000 * (v(vdd) - v(hi_sink))
let hi_source_mv = 1000 * (v(hi_source) - v(vdd))
let lo_source_mv = 1000 * v(lo_source)
let lo_sink_mv   = -1000 * v(lo_sink)
echo "hi_sink_v = $&hi_sink_v"
echo "hi_source_v = $&hi_source_v"
echo "lo_source_v = $&lo_source_v"
echo "lo_sink_v = $&lo_sink_v"
echo "hi_sink_mv = $&hi_sink_mv"
echo "hi_source_mv = $&hi_source_mv"
echo "lo_source_mv = $&lo_source_mv"
echo "lo_sink_mv = $&lo_sink_mv"
.endc

.end
