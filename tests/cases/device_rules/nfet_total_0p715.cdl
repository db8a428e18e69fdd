* case: nfet total W 0.715 um, just under 0.72
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.715 nf=1 m=1
.ends
