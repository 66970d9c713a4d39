v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_conb_1.sch : tie-high and tie-low schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -160 120 -130 {lab=VPWR}
N 120 -70 120 -50 {lab=HI}
N 120 -50 240 -50 {lab=HI}
N 120 -100 160 -100 {lab=VPB}
N 40 -100 80 -100 {lab=LO}
N 120 10 120 50 {lab=LO}
N 120 10 240 10 {lab=LO}
N 120 110 120 140 {lab=VGND}
N 120 80 160 80 {lab=VNB}
N 40 80 80 80 {lab=HI}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=MP
W=wp
L=lp
nf=nfp
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MN
W=wn
L=ln
nf=nfn
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 40 -100 0 0 {name=l1 sig_type=std_logic lab=LO}
C {lab_pin.sym} 40 80 0 0 {name=l2 sig_type=std_logic lab=HI}
C {opin.sym} 240 -50 0 0 {name=p1 lab=HI sim_pinnumber=1}
C {opin.sym} 240 10 0 0 {name=p2 lab=LO sim_pinnumber=2}
C {iopin.sym} 120 -160 3 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {iopin.sym} 120 140 1 0 {name=p4 lab=VGND sim_pinnumber=4}
C {iopin.sym} 160 -100 0 0 {name=p5 lab=VPB sim_pinnumber=5}
C {iopin.sym} 160 80 0 0 {name=p6 lab=VNB sim_pinnumber=6}
