v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_conb_1.sym : tie-high and tie-low symbol
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 30 -20 60 -20 {}
L 4 30 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -22.5 62.5 -17.5 {name=HI dir=out pinnumber=1}
B 5 57.5 17.5 62.5 22.5 {name=LO dir=out pinnumber=2}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout pinnumber=3}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout pinnumber=4}
B 5 37.5 -62.5 42.5 -57.5 {name=VPB dir=inout pinnumber=5}
B 5 37.5 57.5 42.5 62.5 {name=VNB dir=inout pinnumber=6}
T {HI} 40 -35 0 0 0.2 0.2 {}
T {LO} 40 5 0 0 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.15 0.15 {}
T {VGND} 5 45 0 0 0.15 0.15 {}
T {VPB} 45 -60 0 0 0.15 0.15 {}
T {VNB} 45 45 0 0 0.15 0.15 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
