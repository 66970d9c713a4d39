v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_tap_1.sch : tap cell schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {No devices. In the layout the ntap joins VPB to VPWR
and the ptap joins VNB to VGND.} 80 -10 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VPWR sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VGND sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VPB sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VNB sim_pinnumber=4}
