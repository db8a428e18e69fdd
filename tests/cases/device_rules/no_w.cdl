* case: a device with no W
.subckt fx A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 nf=1 m=1
.ends
