v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* co12t_cmp1_1.sch : one-bit comparator slice schematic
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIA
W=wn_inv
L=ln_inv
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=An}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VGND}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPIA
W=wp_inv
L=lp_inv
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VPWR}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=An}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNIB
W=wn_inv
L=ln_inv
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=Bn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VGND}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPIB
W=wp_inv
L=lp_inv
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VPWR}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=Bn}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=wn
L=ln
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VGND}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2
W=wn
L=ln
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=m}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=B}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VGND}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3
W=wn
L=ln
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=EQ}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=An}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=m}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN4
W=wn
L=ln
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=EQ}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=Bn}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=m}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=MP1
W=wp
L=lp
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=p}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=A}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=EQ}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 200 0 0 {name=MP2
W=wp
L=lp
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=p}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=Bn}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=EQ}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 200 0 0 {name=MP3
W=wp
L=lp
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VPWR}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=B}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=p}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=MP4
W=wp
L=lp
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VPWR}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=An}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=p}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN5
W=wn_gt
L=ln_gt
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=GT}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=An}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VGND}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN6
W=wn_gt
L=ln_gt
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=GT}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=B}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=VGND}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 400 0 0 {name=MP5
W=wp_gt
L=lp_gt
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=VPWR}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=An}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=q}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=MP6
W=wp_gt
L=lp_gt
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=q}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=B}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=GT}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 400 0 0 {name=MP7
W=wp_gt
L=lp_gt
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=q}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=A}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=GT}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VPB}
C {ipin.sym} -200 740 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -200 780 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} -200 820 0 0 {name=p3 lab=GT sim_pinnumber=3}
C {opin.sym} -200 860 0 0 {name=p4 lab=EQ sim_pinnumber=4}
C {iopin.sym} -200 900 0 0 {name=p5 lab=VPWR sim_pinnumber=5}
C {iopin.sym} -200 940 0 0 {name=p6 lab=VGND sim_pinnumber=6}
C {iopin.sym} -200 980 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {iopin.sym} -200 1020 0 0 {name=p8 lab=VNB sim_pinnumber=8}
