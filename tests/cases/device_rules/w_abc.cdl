* case: garbled W
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=abc nf=1 m=1
.ends
