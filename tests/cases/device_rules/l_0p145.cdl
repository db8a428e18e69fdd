* case: L 0.145 um, just under 0.15
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.145 W=0.72 nf=1 m=1
.ends
