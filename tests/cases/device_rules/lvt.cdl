* case: an lvt nfet
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.72 nf=1 m=1
.ends
