v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* unordered.sym : symbol pins listed out of pinnumber order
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
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in pinnumber=2}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out pinnumber=1}
