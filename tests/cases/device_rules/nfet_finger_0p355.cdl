* case: nfet W 0.355 um a device (total 1.065 with m=3 is fine)
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.355 nf=1 m=3
.ends
