v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sulk_ha_1: SUM = A^B, COUT = A&B.
Source: module1 of the HLM4 paper (its Fig. 3(a)) = the full-swing XOR/XNOR of the Hybrid full adder,
Aguirre-Hernandez and Linares-Aranda, "CMOS full-adders for energy-efficient arithmetic applications",
IEEE TVLSI 2011 (the Hybrid adder is the HLM4 paper's Fig. 2(a)). Rebuilt from the HLM4 paper's
description (section "Circuit design", feature 1); the figures are not in the text copy.
Plus a NAND2 (MP8 MP9 MN8 MN9) and output inverters MP6/MN6 (SUM = !xn), MP10/MN10 (COUT = !nd).
W and L of every device come from sizing/sizes.tcl, written here by sizing/apply_sizes.tcl; each W is the
total of two layout fingers. nfets sky130_fd_pr__nfet_01v8, body VNB; pfets sky130_fd_pr__pfet_01v8_hvt, body VPB.
The widths follow the First P/N step search and the Sizing study.} -400 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} -120 -160 0 0 {name=p7 lab=COUT}
C {devices/opin.sym} -120 -120 0 0 {name=p8 lab=SUM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=MP1
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -370 160 -370 {lab=xo}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l1 sig_type=std_logic lab=xo}
N 120 -430 160 -430 {lab=B}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l2 sig_type=std_logic lab=B}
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
N 380 -370 420 -370 {lab=xo}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l5 sig_type=std_logic lab=xo}
N 380 -430 420 -430 {lab=A}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=A}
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
N 640 -370 680 -370 {lab=p1}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l9 sig_type=std_logic lab=p1}
N 640 -430 680 -430 {lab=VPWR}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l10 sig_type=std_logic lab=VPWR}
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
N 900 -370 940 -370 {lab=xn}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l13 sig_type=std_logic lab=xn}
N 900 -430 940 -430 {lab=p1}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l14 sig_type=std_logic lab=p1}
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
N 1160 -370 1200 -370 {lab=xn}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l17 sig_type=std_logic lab=xn}
N 1160 -430 1200 -430 {lab=VPWR}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l18 sig_type=std_logic lab=VPWR}
N 1160 -400 1200 -400 {lab=VPB}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l19 sig_type=std_logic lab=VPB}
N 1080 -400 1120 -400 {lab=xo}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l20 sig_type=std_logic lab=xo}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -400 0 0 {name=MP6
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1420 -370 1460 -370 {lab=SUM}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l21 sig_type=std_logic lab=SUM}
N 1420 -430 1460 -430 {lab=VPWR}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l22 sig_type=std_logic lab=VPWR}
N 1420 -400 1460 -400 {lab=VPB}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l23 sig_type=std_logic lab=VPB}
N 1340 -400 1380 -400 {lab=xn}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l24 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 -400 0 0 {name=MP8
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1680 -370 1720 -370 {lab=nd}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l25 sig_type=std_logic lab=nd}
N 1680 -430 1720 -430 {lab=VPWR}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l26 sig_type=std_logic lab=VPWR}
N 1680 -400 1720 -400 {lab=VPB}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l27 sig_type=std_logic lab=VPB}
N 1600 -400 1640 -400 {lab=A}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l28 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -400 0 0 {name=MP9
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1940 -370 1980 -370 {lab=nd}
C {devices/lab_pin.sym} 1980 -370 0 1 {name=l29 sig_type=std_logic lab=nd}
N 1940 -430 1980 -430 {lab=VPWR}
C {devices/lab_pin.sym} 1980 -430 0 1 {name=l30 sig_type=std_logic lab=VPWR}
N 1940 -400 1980 -400 {lab=VPB}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l31 sig_type=std_logic lab=VPB}
N 1860 -400 1900 -400 {lab=B}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l32 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 -400 0 0 {name=MP10
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 2200 -370 2240 -370 {lab=COUT}
C {devices/lab_pin.sym} 2240 -370 0 1 {name=l33 sig_type=std_logic lab=COUT}
N 2200 -430 2240 -430 {lab=VPWR}
C {devices/lab_pin.sym} 2240 -430 0 1 {name=l34 sig_type=std_logic lab=VPWR}
N 2200 -400 2240 -400 {lab=VPB}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=l35 sig_type=std_logic lab=VPB}
N 2120 -400 2160 -400 {lab=nd}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l36 sig_type=std_logic lab=nd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN1
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -130 160 -130 {lab=xo}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l37 sig_type=std_logic lab=xo}
N 120 -70 160 -70 {lab=n1}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l38 sig_type=std_logic lab=n1}
N 120 -100 160 -100 {lab=VNB}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l39 sig_type=std_logic lab=VNB}
N 40 -100 80 -100 {lab=A}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l40 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=MN2
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -130 420 -130 {lab=n1}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l41 sig_type=std_logic lab=n1}
N 380 -70 420 -70 {lab=VGND}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l42 sig_type=std_logic lab=VGND}
N 380 -100 420 -100 {lab=VNB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l43 sig_type=std_logic lab=VNB}
N 300 -100 340 -100 {lab=B}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l44 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MN3
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 -130 680 -130 {lab=xo}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l45 sig_type=std_logic lab=xo}
N 640 -70 680 -70 {lab=VGND}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l46 sig_type=std_logic lab=VGND}
N 640 -100 680 -100 {lab=VNB}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l47 sig_type=std_logic lab=VNB}
N 560 -100 600 -100 {lab=xn}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l48 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MN4
L=0.20
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 900 -130 940 -130 {lab=xn}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l49 sig_type=std_logic lab=xn}
N 900 -70 940 -70 {lab=B}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l50 sig_type=std_logic lab=B}
N 900 -100 940 -100 {lab=VNB}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l51 sig_type=std_logic lab=VNB}
N 820 -100 860 -100 {lab=A}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l52 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=MN5
L=0.20
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1160 -130 1200 -130 {lab=xn}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l53 sig_type=std_logic lab=xn}
N 1160 -70 1200 -70 {lab=A}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l54 sig_type=std_logic lab=A}
N 1160 -100 1200 -100 {lab=VNB}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l55 sig_type=std_logic lab=VNB}
N 1080 -100 1120 -100 {lab=B}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l56 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN6
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 -130 1460 -130 {lab=SUM}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l57 sig_type=std_logic lab=SUM}
N 1420 -70 1460 -70 {lab=VGND}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l58 sig_type=std_logic lab=VGND}
N 1420 -100 1460 -100 {lab=VNB}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l59 sig_type=std_logic lab=VNB}
N 1340 -100 1380 -100 {lab=xn}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l60 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -100 0 0 {name=MN8
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1680 -130 1720 -130 {lab=nd}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l61 sig_type=std_logic lab=nd}
N 1680 -70 1720 -70 {lab=n2}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l62 sig_type=std_logic lab=n2}
N 1680 -100 1720 -100 {lab=VNB}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l63 sig_type=std_logic lab=VNB}
N 1600 -100 1640 -100 {lab=A}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l64 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MN9
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1940 -130 1980 -130 {lab=n2}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l65 sig_type=std_logic lab=n2}
N 1940 -70 1980 -70 {lab=VGND}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l66 sig_type=std_logic lab=VGND}
N 1940 -100 1980 -100 {lab=VNB}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l67 sig_type=std_logic lab=VNB}
N 1860 -100 1900 -100 {lab=B}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l68 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -100 0 0 {name=MN10
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 2200 -130 2240 -130 {lab=COUT}
C {devices/lab_pin.sym} 2240 -130 0 1 {name=l69 sig_type=std_logic lab=COUT}
N 2200 -70 2240 -70 {lab=VGND}
C {devices/lab_pin.sym} 2240 -70 0 1 {name=l70 sig_type=std_logic lab=VGND}
N 2200 -100 2240 -100 {lab=VNB}
C {devices/lab_pin.sym} 2240 -100 0 1 {name=l71 sig_type=std_logic lab=VNB}
N 2120 -100 2160 -100 {lab=nd}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l72 sig_type=std_logic lab=nd}
