v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VGND}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VNB}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VPB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VPWR}
C {opin.sym} -300 -50 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -190 0 0 {name=P2
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -220 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 -190 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -20 -190 0 0 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=P1
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 10 0 0 {name=N1
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -20 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 40 0 1 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {lab_pin.sym} -20 10 0 0 {name=l12 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=N2
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {lab_pin.sym} -20 100 0 0 {name=l16 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -190 0 0 {name=P4
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 220 -160 0 1 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 -220 0 1 {name=l18 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 -190 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 180 -190 0 0 {name=l20 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=P3
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -130 0 1 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 -100 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 180 -100 0 0 {name=l24 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 10 0 0 {name=N3
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -20 0 1 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 40 0 1 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 10 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 180 10 0 0 {name=l28 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=N4
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 130 0 1 {name=l30 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 100 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 180 100 0 0 {name=l32 sig_type=std_logic lab=A}
