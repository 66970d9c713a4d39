v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_inv_1.sym : inverter symbol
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
L 4 -60 0 -30 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 22.5 0 {}
L 4 -30 30 22.5 0 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -15 {}
L 4 0 15 0 60 {}
A 4 26.25 0 3.75 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out pinnumber=2}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout pinnumber=3}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout pinnumber=4}
B 5 37.5 -62.5 42.5 -57.5 {name=VPB dir=inout pinnumber=5}
B 5 37.5 57.5 42.5 62.5 {name=VNB dir=inout pinnumber=6}
T {A} -55 -15 0 0 0.2 0.2 {}
T {Y} 45 -15 0 0 0.2 0.2 {}
T {VPWR} 5 -60 0 0 0.15 0.15 {}
T {VGND} 5 45 0 0 0.15 0.15 {}
T {VPB} 45 -60 0 0 0.15 0.15 {}
T {VNB} 45 45 0 0 0.15 0.15 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
