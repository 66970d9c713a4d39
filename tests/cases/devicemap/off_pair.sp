* Off pfet_01v8_hvt and nfet_01v8 at the device map's biases, second deck
* ------------------------------------------------------------------------------
* off_pair.sp : second deck for two bins of the device leakage map
* ------------------------------------------------------------------------------

* The corner's model library, temperature and supply are filled in when the
* deck is run, because the library path differs between machines.
@CORNER@
.param vdd = @VDD@
.option gmin=1e-18 abstol=1e-20 vntol=1e-15

* Each end diffusion reaches 0.265 um past the gate: licon to gate 0.055,
* licon 0.17 and diffusion past licon 0.04.
*   pfet W 1.00:  AD = 1.00 x 0.265 = 0.265    PD = 2 x (1.00 + 0.265) = 2.53
*   nfet W 0.55:  AD = 0.55 x 0.265 = 0.14575  PD = 2 x (0.55 + 0.265) = 1.63

* pfet held off, drain at 0 V
vpd  pdrain  0 0
vpg  pgate   0 {vdd}
vps  psource 0 {vdd}
vpb  pbody   0 {vdd}
xpfet pdrain pgate psource pbody sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1
+ ad=0.265 as=0.265 pd=2.53 ps=2.53

* nfet held off, drain at VDD
vnd  ndrain  0 {vdd}
vng  ngate   0 0
vns  nsource 0 0
vnb  nbody   0 0
xnfet ndrain ngate nsource nbody sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1
+ ad=0.14575 as=0.14575 pd=1.63 ps=1.63

* Current into each device terminal is the current out of the plus node of
* its source.
.control
op
let pfet_drain  = -i(vpd)
let pfet_gate   = -i(vpg)
let pfet_source = -i(vps)
let pfet_body   = -i(vpb)
let nfet_drain  = -i(vnd)
let nfet_gate   = -i(vng)
let nfet_source = -i(vns)
let nfet_body   = -i(vnb)
echo "cotune pfet.drain $&pfet_drain"
echo "cotune pfet.gate $&pfet_gate"
echo "cotune pfet.source $&pfet_source"
echo "cotune pfet.body $&pfet_body"
echo "cotune nfet.drain $&nfet_drain"
echo "cotune nfet.gate $&nfet_gate"
echo "cotune nfet.source $&nfet_source"
echo "cotune nfet.body $&nfet_body"
.endc
.end
