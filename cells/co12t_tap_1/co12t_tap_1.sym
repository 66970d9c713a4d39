v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_tap_1.sym : tap cell symbol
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
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
L 4 -10 -60 -10 -40 {}
L 4 -10 40 -10 60 {}
L 4 10 -60 10 -40 {}
L 4 10 40 10 60 {}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VPWR dir=inout pinnumber=1}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND dir=inout pinnumber=2}
B 5 7.5 -62.5 12.5 -57.5 {name=VPB dir=inout pinnumber=3}
B 5 7.5 57.5 12.5 62.5 {name=VNB dir=inout pinnumber=4}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {@symname} 25 25 0 0 0.2 0.2 {}
