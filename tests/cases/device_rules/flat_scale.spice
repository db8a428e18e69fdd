* case: .option scale=5e-9 (5 nm units): w=144 is 0.72 um, l=29 is 0.145 um
.option scale=5e-9
.subckt fx A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=144 l=29
.ends
