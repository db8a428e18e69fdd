* case: nfet body on VGND instead of VNB
.subckt fx A VGND VNB Y
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.72 nf=1 m=1
.ends
