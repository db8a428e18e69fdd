* case: nfet W 0.71 in 2 fingers, 0.355 um a finger; total 0.71 also short
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.71 nf=2 m=1
.ends
