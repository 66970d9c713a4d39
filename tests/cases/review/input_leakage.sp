cotune review TG XOR2 leakage through input pins
* ------------------------------------------------------------------------------
* input_leakage.sp : TG XOR2 leakage per source, four states
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-18 abstol=1e-20 vntol=1e-15

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* Diffusion geometry follows the schematic symbol defaults (0.29 um
* extension). The kit subcircuits default to zero area, which would drop
* the junction leakage.
.subckt nmos d g s b w=0.42 l=0.15
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l}
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pmos d g s b w=0.42 l=0.15
xm d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l={l}
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* ------------------------------------------------------------------------------
* Transmission-gate XOR2
* ------------------------------------------------------------------------------

.subckt xor2_tg A B X VPWR VGND VPB VNB

* inverters
xpan An A VPWR VPB pmos
xnan An A VGND VNB nmos
xpbn Bn B VPWR VPB pmos
xnbn Bn B VGND VNB nmos

* B to X while A=0
xnt1 X An B  VNB nmos
xpt1 X A  B  VPB pmos

* Bn to X while A=1
xnt2 X A  Bn VNB nmos
xpt2 X An Bn VPB pmos
.ends

* ------------------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------------------

vpwr vpwr 0 1.8
vpb  vpb  0 1.8
vgnd vgnd 0 0
vnb  vnb  0 0
va   a    0 0
vb   b    0 1.8

xdut a b x vpwr vgnd vpb vnb xor2_tg

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Currents are reported as drawn from each source (out of its positive
* terminal). Total leakage is the power delivered by every source, and
* the input share is the part delivered by the A and B sources.
.control
set num_threads=1

foreach a 0 1
  foreach b 0 1
    alter va = 1.8*$a
    alter vb = 1.8*$b

    * Old plots are dropped so that a failed operating point prints no
    * value instead of the previous state.
    destroy all
    op

    let i_vpwr = 0 - i(vpwr)
    let i_vpb  = 0 - i(vpb)
    let i_vgnd = 0 - i(vgnd)
    let i_vnb  = 0 - i(vnb)
    let i_a    = 0 - i(va)
    let i_b    = 0 - i(vb)
    let inputs = v(a)*i_a + v(b)*i_b
    let power  = 1.8*(i_vpwr + i_vpb) + inputs
    let share  = inputs/power

    echo "state_{$a}{$b}_x = $&v(x)"
    echo "state_{$a}{$b}_i_vpwr = $&i_vpwr"
    echo "state_{$a}{$b}_i_vpb = $&i_vpb"
    echo "state_{$a}{$b}_i_a = $&i_a"
    echo "state_{$a}{$b}_i_b = $&i_b"
    echo "state_{$a}{$b}_i_vgnd = $&i_vgnd"
    echo "state_{$a}{$b}_i_vnb = $&i_vnb"
    echo "state_{$a}{$b}_power = $&power"
    echo "state_{$a}{$b}_input_share = $&share"
  end
end
.endc

.end
