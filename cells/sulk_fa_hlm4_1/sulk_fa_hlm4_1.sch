v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sulk_fa_hlm4_1: full adder, COUT = (A & B) | (CIN & (A ^ B)), SUM = A ^ B ^ CIN.
Source: the HLM4 paper, "A hybrid-logic full adder on the M4 structure", section "Circuit design", its Fig. 3(a).
module1 is the full-swing XOR/XNOR of the Hybrid adder, Aguirre-Hernandez and Linares-Aranda,
"CMOS full-adders for energy-efficient arithmetic applications", IEEE TVLSI 2011.
The topology was rebuilt from the paper's text, because the figure is not in the text copy.
CIN=0: SUM = !xn = A^B, COUT = !nd = A&B; CIN=1: SUM = !xo = !(A^B), COUT = !nr = A|B.
nfet sky130_fd_pr__nfet_01v8 body VNB; pfet sky130_fd_pr__pfet_01v8_hvt body VPB; all L=0.15 nf=1.
sizes: the sizing study's, written from sizing/sizes.tcl by sizing/apply_sizes.tcl.} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=CIN}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} -120 -120 0 0 {name=p8 lab=COUT}
C {devices/opin.sym} -120 -80 0 0 {name=p9 lab=SUM}
T {module1: full-swing XOR/XNOR of A, B (the Hybrid adder's; xo = A^B, xn = !(A^B))} 40 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=MP1
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -430 160 -430 {lab=B}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l1 sig_type=std_logic lab=B}
N 120 -370 160 -370 {lab=xo}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l2 sig_type=std_logic lab=xo}
N 120 -400 160 -400 {lab=VPB}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l3 sig_type=std_logic lab=VPB}
N 40 -400 80 -400 {lab=A}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 -400 0 0 {name=MP2
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 380 -430 420 -430 {lab=A}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 sig_type=std_logic lab=A}
N 380 -370 420 -370 {lab=xo}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l6 sig_type=std_logic lab=xo}
N 380 -400 420 -400 {lab=VPB}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l7 sig_type=std_logic lab=VPB}
N 300 -400 340 -400 {lab=B}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -400 0 0 {name=MP3
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 640 -430 680 -430 {lab=VPWR}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l9 sig_type=std_logic lab=VPWR}
N 640 -370 680 -370 {lab=p1}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l10 sig_type=std_logic lab=p1}
N 640 -400 680 -400 {lab=VPB}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l11 sig_type=std_logic lab=VPB}
N 560 -400 600 -400 {lab=A}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l12 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -400 0 0 {name=MP4
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 900 -430 940 -430 {lab=p1}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l13 sig_type=std_logic lab=p1}
N 900 -370 940 -370 {lab=xn}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l14 sig_type=std_logic lab=xn}
N 900 -400 940 -400 {lab=VPB}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l15 sig_type=std_logic lab=VPB}
N 820 -400 860 -400 {lab=B}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l16 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1140 -400 0 0 {name=MP5
L=0.22
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1160 -430 1200 -430 {lab=VPWR}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l17 sig_type=std_logic lab=VPWR}
N 1160 -370 1200 -370 {lab=xn}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l18 sig_type=std_logic lab=xn}
N 1160 -400 1200 -400 {lab=VPB}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l19 sig_type=std_logic lab=VPB}
N 1080 -400 1120 -400 {lab=xo}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l20 sig_type=std_logic lab=xo}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN1
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -230 160 -230 {lab=xo}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l21 sig_type=std_logic lab=xo}
N 120 -170 160 -170 {lab=n1}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l22 sig_type=std_logic lab=n1}
N 120 -200 160 -200 {lab=VNB}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l23 sig_type=std_logic lab=VNB}
N 40 -200 80 -200 {lab=A}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l24 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MN2
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -230 420 -230 {lab=n1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 sig_type=std_logic lab=n1}
N 380 -170 420 -170 {lab=VGND}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l26 sig_type=std_logic lab=VGND}
N 380 -200 420 -200 {lab=VNB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l27 sig_type=std_logic lab=VNB}
N 300 -200 340 -200 {lab=B}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l28 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MN3
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 -230 680 -230 {lab=xo}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l29 sig_type=std_logic lab=xo}
N 640 -170 680 -170 {lab=VGND}
C {devices/lab_pin.sym} 680 -170 0 1 {name=l30 sig_type=std_logic lab=VGND}
N 640 -200 680 -200 {lab=VNB}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l31 sig_type=std_logic lab=VNB}
N 560 -200 600 -200 {lab=xn}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l32 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MN4
L=0.20
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 900 -230 940 -230 {lab=xn}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l33 sig_type=std_logic lab=xn}
N 900 -170 940 -170 {lab=B}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l34 sig_type=std_logic lab=B}
N 900 -200 940 -200 {lab=VNB}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l35 sig_type=std_logic lab=VNB}
N 820 -200 860 -200 {lab=A}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MN5
L=0.20
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1160 -230 1200 -230 {lab=xn}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l37 sig_type=std_logic lab=xn}
N 1160 -170 1200 -170 {lab=A}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l38 sig_type=std_logic lab=A}
N 1160 -200 1200 -200 {lab=VNB}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l39 sig_type=std_logic lab=VNB}
N 1080 -200 1120 -200 {lab=B}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l40 sig_type=std_logic lab=B}
T {module2: static CMOS NAND (nd) and NOR (nr) of A, B} 40 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MP21
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 70 160 70 {lab=VPWR}
C {devices/lab_pin.sym} 160 70 0 1 {name=l41 sig_type=std_logic lab=VPWR}
N 120 130 160 130 {lab=nd}
C {devices/lab_pin.sym} 160 130 0 1 {name=l42 sig_type=std_logic lab=nd}
N 120 100 160 100 {lab=VPB}
C {devices/lab_pin.sym} 160 100 0 1 {name=l43 sig_type=std_logic lab=VPB}
N 40 100 80 100 {lab=A}
C {devices/lab_pin.sym} 40 100 0 0 {name=l44 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 100 0 0 {name=MP22
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 380 70 420 70 {lab=VPWR}
C {devices/lab_pin.sym} 420 70 0 1 {name=l45 sig_type=std_logic lab=VPWR}
N 380 130 420 130 {lab=nd}
C {devices/lab_pin.sym} 420 130 0 1 {name=l46 sig_type=std_logic lab=nd}
N 380 100 420 100 {lab=VPB}
C {devices/lab_pin.sym} 420 100 0 1 {name=l47 sig_type=std_logic lab=VPB}
N 300 100 340 100 {lab=B}
C {devices/lab_pin.sym} 300 100 0 0 {name=l48 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 100 0 0 {name=MP23
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 640 70 680 70 {lab=VPWR}
C {devices/lab_pin.sym} 680 70 0 1 {name=l49 sig_type=std_logic lab=VPWR}
N 640 130 680 130 {lab=p2}
C {devices/lab_pin.sym} 680 130 0 1 {name=l50 sig_type=std_logic lab=p2}
N 640 100 680 100 {lab=VPB}
C {devices/lab_pin.sym} 680 100 0 1 {name=l51 sig_type=std_logic lab=VPB}
N 560 100 600 100 {lab=A}
C {devices/lab_pin.sym} 560 100 0 0 {name=l52 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 100 0 0 {name=MP24
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 900 70 940 70 {lab=p2}
C {devices/lab_pin.sym} 940 70 0 1 {name=l53 sig_type=std_logic lab=p2}
N 900 130 940 130 {lab=nr}
C {devices/lab_pin.sym} 940 130 0 1 {name=l54 sig_type=std_logic lab=nr}
N 900 100 940 100 {lab=VPB}
C {devices/lab_pin.sym} 940 100 0 1 {name=l55 sig_type=std_logic lab=VPB}
N 820 100 860 100 {lab=B}
C {devices/lab_pin.sym} 820 100 0 0 {name=l56 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN21
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 270 160 270 {lab=nd}
C {devices/lab_pin.sym} 160 270 0 1 {name=l57 sig_type=std_logic lab=nd}
N 120 330 160 330 {lab=n2}
C {devices/lab_pin.sym} 160 330 0 1 {name=l58 sig_type=std_logic lab=n2}
N 120 300 160 300 {lab=VNB}
C {devices/lab_pin.sym} 160 300 0 1 {name=l59 sig_type=std_logic lab=VNB}
N 40 300 80 300 {lab=A}
C {devices/lab_pin.sym} 40 300 0 0 {name=l60 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MN22
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 270 420 270 {lab=n2}
C {devices/lab_pin.sym} 420 270 0 1 {name=l61 sig_type=std_logic lab=n2}
N 380 330 420 330 {lab=VGND}
C {devices/lab_pin.sym} 420 330 0 1 {name=l62 sig_type=std_logic lab=VGND}
N 380 300 420 300 {lab=VNB}
C {devices/lab_pin.sym} 420 300 0 1 {name=l63 sig_type=std_logic lab=VNB}
N 300 300 340 300 {lab=B}
C {devices/lab_pin.sym} 300 300 0 0 {name=l64 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MN23
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 270 680 270 {lab=nr}
C {devices/lab_pin.sym} 680 270 0 1 {name=l65 sig_type=std_logic lab=nr}
N 640 330 680 330 {lab=VGND}
C {devices/lab_pin.sym} 680 330 0 1 {name=l66 sig_type=std_logic lab=VGND}
N 640 300 680 300 {lab=VNB}
C {devices/lab_pin.sym} 680 300 0 1 {name=l67 sig_type=std_logic lab=VNB}
N 560 300 600 300 {lab=A}
C {devices/lab_pin.sym} 560 300 0 0 {name=l68 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MN24
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 900 270 940 270 {lab=nr}
C {devices/lab_pin.sym} 940 270 0 1 {name=l69 sig_type=std_logic lab=nr}
N 900 330 940 330 {lab=VGND}
C {devices/lab_pin.sym} 940 330 0 1 {name=l70 sig_type=std_logic lab=VGND}
N 900 300 940 300 {lab=VNB}
C {devices/lab_pin.sym} 940 300 0 1 {name=l71 sig_type=std_logic lab=VNB}
N 820 300 860 300 {lab=B}
C {devices/lab_pin.sym} 820 300 0 0 {name=l72 sig_type=std_logic lab=B}
T {CIN inverter: cb = !CIN} 40 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 600 0 0 {name=MP30
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 570 160 570 {lab=VPWR}
C {devices/lab_pin.sym} 160 570 0 1 {name=l73 sig_type=std_logic lab=VPWR}
N 120 630 160 630 {lab=cb}
C {devices/lab_pin.sym} 160 630 0 1 {name=l74 sig_type=std_logic lab=cb}
N 120 600 160 600 {lab=VPB}
C {devices/lab_pin.sym} 160 600 0 1 {name=l75 sig_type=std_logic lab=VPB}
N 40 600 80 600 {lab=CIN}
C {devices/lab_pin.sym} 40 600 0 0 {name=l76 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MN30
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 770 160 770 {lab=cb}
C {devices/lab_pin.sym} 160 770 0 1 {name=l77 sig_type=std_logic lab=cb}
N 120 830 160 830 {lab=VGND}
C {devices/lab_pin.sym} 160 830 0 1 {name=l78 sig_type=std_logic lab=VGND}
N 120 800 160 800 {lab=VNB}
C {devices/lab_pin.sym} 160 800 0 1 {name=l79 sig_type=std_logic lab=VNB}
N 40 800 80 800 {lab=CIN}
C {devices/lab_pin.sym} 40 800 0 0 {name=l80 sig_type=std_logic lab=CIN}
T {module3 (SUM): CIN-controlled transmission gates into s0 (CIN=0: xn, CIN=1: xo), then the SUM inverter} 40 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1100 0 0 {name=MP31
L=0.20
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 1070 160 1070 {lab=xn}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l81 sig_type=std_logic lab=xn}
N 120 1130 160 1130 {lab=s0}
C {devices/lab_pin.sym} 160 1130 0 1 {name=l82 sig_type=std_logic lab=s0}
N 120 1100 160 1100 {lab=VPB}
C {devices/lab_pin.sym} 160 1100 0 1 {name=l83 sig_type=std_logic lab=VPB}
N 40 1100 80 1100 {lab=CIN}
C {devices/lab_pin.sym} 40 1100 0 0 {name=l84 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 1100 0 0 {name=MP32
L=0.20
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 380 1070 420 1070 {lab=xo}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l85 sig_type=std_logic lab=xo}
N 380 1130 420 1130 {lab=s0}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l86 sig_type=std_logic lab=s0}
N 380 1100 420 1100 {lab=VPB}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l87 sig_type=std_logic lab=VPB}
N 300 1100 340 1100 {lab=cb}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l88 sig_type=std_logic lab=cb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1100 0 0 {name=MP33
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 640 1070 680 1070 {lab=VPWR}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l89 sig_type=std_logic lab=VPWR}
N 640 1130 680 1130 {lab=SUM}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l90 sig_type=std_logic lab=SUM}
N 640 1100 680 1100 {lab=VPB}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l91 sig_type=std_logic lab=VPB}
N 560 1100 600 1100 {lab=s0}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l92 sig_type=std_logic lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MN31
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 1270 160 1270 {lab=s0}
C {devices/lab_pin.sym} 160 1270 0 1 {name=l93 sig_type=std_logic lab=s0}
N 120 1330 160 1330 {lab=xn}
C {devices/lab_pin.sym} 160 1330 0 1 {name=l94 sig_type=std_logic lab=xn}
N 120 1300 160 1300 {lab=VNB}
C {devices/lab_pin.sym} 160 1300 0 1 {name=l95 sig_type=std_logic lab=VNB}
N 40 1300 80 1300 {lab=cb}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l96 sig_type=std_logic lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MN32
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 1270 420 1270 {lab=s0}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l97 sig_type=std_logic lab=s0}
N 380 1330 420 1330 {lab=xo}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l98 sig_type=std_logic lab=xo}
N 380 1300 420 1300 {lab=VNB}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l99 sig_type=std_logic lab=VNB}
N 300 1300 340 1300 {lab=CIN}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l100 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MN33
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 1270 680 1270 {lab=SUM}
C {devices/lab_pin.sym} 680 1270 0 1 {name=l101 sig_type=std_logic lab=SUM}
N 640 1330 680 1330 {lab=VGND}
C {devices/lab_pin.sym} 680 1330 0 1 {name=l102 sig_type=std_logic lab=VGND}
N 640 1300 680 1300 {lab=VNB}
C {devices/lab_pin.sym} 680 1300 0 1 {name=l103 sig_type=std_logic lab=VNB}
N 560 1300 600 1300 {lab=s0}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l104 sig_type=std_logic lab=s0}
T {module4 (COUT): CIN-controlled transmission gates into c0 (CIN=0: nd, CIN=1: nr), then the COUT inverter} 40 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1600 0 0 {name=MP41
L=0.20
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 1570 160 1570 {lab=nd}
C {devices/lab_pin.sym} 160 1570 0 1 {name=l105 sig_type=std_logic lab=nd}
N 120 1630 160 1630 {lab=c0}
C {devices/lab_pin.sym} 160 1630 0 1 {name=l106 sig_type=std_logic lab=c0}
N 120 1600 160 1600 {lab=VPB}
C {devices/lab_pin.sym} 160 1600 0 1 {name=l107 sig_type=std_logic lab=VPB}
N 40 1600 80 1600 {lab=CIN}
C {devices/lab_pin.sym} 40 1600 0 0 {name=l108 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 1600 0 0 {name=MP42
L=0.20
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 380 1570 420 1570 {lab=nr}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l109 sig_type=std_logic lab=nr}
N 380 1630 420 1630 {lab=c0}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l110 sig_type=std_logic lab=c0}
N 380 1600 420 1600 {lab=VPB}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l111 sig_type=std_logic lab=VPB}
N 300 1600 340 1600 {lab=cb}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l112 sig_type=std_logic lab=cb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1600 0 0 {name=MP43
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 640 1570 680 1570 {lab=VPWR}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l113 sig_type=std_logic lab=VPWR}
N 640 1630 680 1630 {lab=COUT}
C {devices/lab_pin.sym} 680 1630 0 1 {name=l114 sig_type=std_logic lab=COUT}
N 640 1600 680 1600 {lab=VPB}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l115 sig_type=std_logic lab=VPB}
N 560 1600 600 1600 {lab=c0}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l116 sig_type=std_logic lab=c0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1800 0 0 {name=MN41
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 1770 160 1770 {lab=c0}
C {devices/lab_pin.sym} 160 1770 0 1 {name=l117 sig_type=std_logic lab=c0}
N 120 1830 160 1830 {lab=nd}
C {devices/lab_pin.sym} 160 1830 0 1 {name=l118 sig_type=std_logic lab=nd}
N 120 1800 160 1800 {lab=VNB}
C {devices/lab_pin.sym} 160 1800 0 1 {name=l119 sig_type=std_logic lab=VNB}
N 40 1800 80 1800 {lab=cb}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l120 sig_type=std_logic lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} 360 1800 0 0 {name=MN42
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 1770 420 1770 {lab=c0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l121 sig_type=std_logic lab=c0}
N 380 1830 420 1830 {lab=nr}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l122 sig_type=std_logic lab=nr}
N 380 1800 420 1800 {lab=VNB}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l123 sig_type=std_logic lab=VNB}
N 300 1800 340 1800 {lab=CIN}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l124 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/nfet_01v8.sym} 620 1800 0 0 {name=MN43
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 1770 680 1770 {lab=COUT}
C {devices/lab_pin.sym} 680 1770 0 1 {name=l125 sig_type=std_logic lab=COUT}
N 640 1830 680 1830 {lab=VGND}
C {devices/lab_pin.sym} 680 1830 0 1 {name=l126 sig_type=std_logic lab=VGND}
N 640 1800 680 1800 {lab=VNB}
C {devices/lab_pin.sym} 680 1800 0 1 {name=l127 sig_type=std_logic lab=VNB}
N 560 1800 600 1800 {lab=c0}
C {devices/lab_pin.sym} 560 1800 0 0 {name=l128 sig_type=std_logic lab=c0}
