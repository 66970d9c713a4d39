v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_inv_1.sch : inverter schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -160 120 -130 {lab=VPWR}
N 120 -70 120 -50 {lab=Y}
N 120 -50 120 -30 {lab=Y}
N 120 -50 200 -50 {lab=Y}
N 120 30 120 60 {lab=VGND}
N 120 -100 160 -100 {lab=VPB}
N 120 0 160 0 {lab=VNB}
N 60 -100 80 -100 {lab=A}
N 60 -100 60 -50 {lab=A}
N 60 -50 60 0 {lab=A}
N 60 0 80 0 {lab=A}
N 0 -50 60 -50 {lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=MP
W=wp
L=lp
nf=nfp
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN
W=wn
L=ln
nf=nfn
mult=1
model=nfet_01v8
spiceprefix=X
}
C {ipin.sym} 0 -50 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 200 -50 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} 120 -160 3 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {iopin.sym} 120 60 1 0 {name=p4 lab=VGND sim_pinnumber=4}
C {iopin.sym} 160 -100 0 0 {name=p5 lab=VPB sim_pinnumber=5}
C {iopin.sym} 160 0 0 0 {name=p6 lab=VNB sim_pinnumber=6}
