cotune review XOR2 first edge after sleep
* ------------------------------------------------------------------------------
* first_edge.sp : XOR2 edge delays after cycling, rest and idle
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-18

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* Diffusion geometry follows the schematic symbol defaults (0.29 um
* extension). The kit subcircuits default to zero area, which would drop
* the junction capacitance and leakage at the internal nodes.
.subckt nmos d g s b w=0.52 l=0.15
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l}
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pmos d g s b w=0.84 l=0.15
xm d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l={l}
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* ------------------------------------------------------------------------------
* Static XOR2, 12 transistors
* ------------------------------------------------------------------------------

* Each network is two parallel pairs in series. The shared middle nodes
* (m, p) always have an on path to X or to a rail, so neither floats.
.subckt xor2 A B X VPWR VGND VPB VNB

* input inverters
xpan An A  VPWR VPB pmos
xnan An A  VGND VNB nmos
xpbn Bn B  VPWR VPB pmos
xnbn Bn B  VGND VNB nmos

* pull-up
xpu1 p  An VPWR VPB pmos
xpu2 p  Bn VPWR VPB pmos
xpu3 X  A  p    VPB pmos
xpu4 X  B  p    VPB pmos

* pull-down
xpd1 X  A  m    VNB nmos
xpd2 X  Bn m    VNB nmos
xpd3 m  B  VGND VNB nmos
xpd4 m  An VGND VNB nmos
.ends

* ------------------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------------------

* supplies and A levels
vpwr vpwr 0 1.8
vpb  vpb  0 1.8
vgnd vgnd 0 0
vnb  vnb  0 0
vahi ahi  0 1.8
valo alo  0 0

* B stimulus, 50 ps ramps, measured edge at 5 ns
vcyc  bcyc  0 pwl(0 0  1n 0  1.05n 1.8  3n 1.8  3.05n 0
+                  5n 0  5.05n 1.8  7n 1.8  7.05n 0)
vrest brest 0 pwl(0 0  5n 0  5.05n 1.8)

* Falling arc (A=1, B rises). At rest X=1 and m hangs off X through
* two on nfets. Rising arc (A=0, B rises) is the mirror case for p.
xfall_cycled ahi bcyc  fall_cycled vpwr vgnd vpb vnb xor2
xfall_rest   ahi brest fall_rest   vpwr vgnd vpb vnb xor2
xfall_idle   ahi brest fall_idle   vpwr vgnd vpb vnb xor2
xrise_cycled alo bcyc  rise_cycled vpwr vgnd vpb vnb xor2
xrise_rest   alo brest rise_rest   vpwr vgnd vpb vnb xor2
xrise_idle   alo brest rise_idle   vpwr vgnd vpb vnb xor2

* loads
cfall_cycled fall_cycled 0 5f
cfall_rest   fall_rest   0 5f
cfall_idle   fall_idle   0 5f
crise_cycled rise_cycled 0 5f
crise_rest   rise_rest   0 5f
crise_idle   rise_idle   0 5f

* Idle cells start from the node voltages reached after 1 ms of rest.
* The values are taken from the long run and set before the short run.
.param idle_m=0 idle_p=0
.ic v(xfall_idle.m)={idle_m} v(xrise_idle.p)={idle_p}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* rest state at DC
option abstol=1e-20 vntol=1e-15
op
let m_dc = v(xfall_rest.m)
let p_dc = v(xrise_rest.p)
print m_dc p_dc

* Transients use the default abstol and vntol because the tight values
* stall the first time step. The low gmin is kept, and with it the rest
* voltages differ from the tight operating point by well under 1 mV.
option abstol=1e-12 vntol=1e-6

* long rest after one cycle
* The cycled cells are back at rest from 7.05 ns. Only the node
* voltages are read here, so a coarse step is enough.
tran 1n 1000007.05n 0 100n
meas tran m_1us find v(xfall_cycled.m) at=1007.05n
meas tran m_1ms find v(xfall_cycled.m) at=1000007.05n
meas tran p_1us find v(xrise_cycled.p) at=1007.05n
meas tran p_1ms find v(xrise_cycled.p) at=1000007.05n
print m_1us m_1ms p_1us p_1ms

alterparam idle_m = $&m_1ms
alterparam idle_p = $&p_1ms
reset

* edges
tran 1p 7n 0 1p
meas tran m_cycled    find v(xfall_cycled.m) at=5n
meas tran m_rest      find v(xfall_rest.m)   at=5n
meas tran m_idle      find v(xfall_idle.m)   at=5n
meas tran p_cycled    find v(xrise_cycled.p) at=5n
meas tran p_rest      find v(xrise_rest.p)   at=5n
meas tran p_idle      find v(xrise_idle.p)   at=5n
meas tran fall_cycled trig v(bcyc)  val=0.9 rise=2 targ v(fall_cycled) val=0.9 fall=2
meas tran fall_rest   trig v(brest) val=0.9 rise=1 targ v(fall_rest)   val=0.9 fall=1
meas tran fall_idle   trig v(brest) val=0.9 rise=1 targ v(fall_idle)   val=0.9 fall=1
meas tran rise_cycled trig v(bcyc)  val=0.9 rise=2 targ v(rise_cycled) val=0.9 rise=2
meas tran rise_rest   trig v(brest) val=0.9 rise=1 targ v(rise_rest)   val=0.9 rise=1
meas tran rise_idle   trig v(brest) val=0.9 rise=1 targ v(rise_idle)   val=0.9 rise=1
print m_cycled m_rest m_idle p_cycled p_rest p_idle
print fall_cycled fall_rest fall_idle rise_cycled rise_rest rise_idle
.endc

.end
