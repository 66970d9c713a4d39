v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* unordered.sch : symbol pins listed out of pinnumber order
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {iopin.sym} 100 0 0 0 {name=p2 lab=Y sim_pinnumber=2}
