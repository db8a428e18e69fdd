* case: pfet W 0.415 um a device (total 1.245 with m=3 is fine)
.subckt fx A VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.415 nf=1 m=3
.ends
