v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_xor2_1.sym : two-input XOR symbol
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
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in pinnumber=1}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in pinnumber=2}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=X dir=out pinnumber=3}
L 4 -20 -60 -20 -80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout pinnumber=4}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout pinnumber=5}
L 4 20 -60 20 -80 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout pinnumber=6}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout pinnumber=7}
T {A} -35 -28 0 0 0.2 0.2 {}
T {B} -35 12 0 0 0.2 0.2 {}
T {X} 15 -28 0 0 0.2 0.2 {}
T {VPWR} -17 -78 0 0 0.15 0.15 {}
T {VGND} -17 66 0 0 0.15 0.15 {}
T {VPB} 23 -78 0 0 0.15 0.15 {}
T {VNB} 23 66 0 0 0.15 0.15 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
