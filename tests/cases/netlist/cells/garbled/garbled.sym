v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* garbled.sym : symbol beside a garbled schematic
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
L 4 -60 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out pinnumber=2}
