* case: pfet total W 0.835 um, just under 0.84
.subckt fx A VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.835 nf=1 m=1
.ends
