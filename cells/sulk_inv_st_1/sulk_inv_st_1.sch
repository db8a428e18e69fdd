v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sulk_inv_st_1: Y = !A, six-transistor Schmitt inverter, both feedback devices
(MN3 nfet feedback: drain VPWR, gate Y, source nx; MP3 pfet feedback: drain VGND, gate Y, source px).
W and L of every device come from sizing/sizes.tcl, written here by sizing/apply_sizes.tcl; each W is the
total of two layout fingers. nfets sky130_fd_pr__nfet_01v8, body VNB; pfets sky130_fd_pr__pfet_01v8_hvt, body VPB.
The widths follow the First P/N step search and the Sizing study.} -400 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} -120 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=MP1
L=0.16
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -370 160 -370 {lab=px}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l1 sig_type=std_logic lab=px}
N 120 -430 160 -430 {lab=VPWR}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l2 sig_type=std_logic lab=VPWR}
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
N 380 -370 420 -370 {lab=Y}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l5 sig_type=std_logic lab=Y}
N 380 -430 420 -430 {lab=px}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=px}
N 380 -400 420 -400 {lab=VPB}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l7 sig_type=std_logic lab=VPB}
N 300 -400 340 -400 {lab=A}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l8 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -400 0 0 {name=MP3
L=0.22
W=1.18
nf=1 mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 640 -370 680 -370 {lab=VGND}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l9 sig_type=std_logic lab=VGND}
N 640 -430 680 -430 {lab=px}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l10 sig_type=std_logic lab=px}
N 640 -400 680 -400 {lab=VPB}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l11 sig_type=std_logic lab=VPB}
N 560 -400 600 -400 {lab=Y}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l12 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN1
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -130 160 -130 {lab=nx}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l13 sig_type=std_logic lab=nx}
N 120 -70 160 -70 {lab=VGND}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l14 sig_type=std_logic lab=VGND}
N 120 -100 160 -100 {lab=VNB}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l15 sig_type=std_logic lab=VNB}
N 40 -100 80 -100 {lab=A}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l16 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=MN2
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -130 420 -130 {lab=Y}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 sig_type=std_logic lab=Y}
N 380 -70 420 -70 {lab=nx}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l18 sig_type=std_logic lab=nx}
N 380 -100 420 -100 {lab=VNB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 sig_type=std_logic lab=VNB}
N 300 -100 340 -100 {lab=A}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l20 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MN3
L=0.16
W=0.96
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 -130 680 -130 {lab=VPWR}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l21 sig_type=std_logic lab=VPWR}
N 640 -70 680 -70 {lab=nx}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l22 sig_type=std_logic lab=nx}
N 640 -100 680 -100 {lab=VNB}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l23 sig_type=std_logic lab=VNB}
N 560 -100 600 -100 {lab=Y}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l24 sig_type=std_logic lab=Y}
