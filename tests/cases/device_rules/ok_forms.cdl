* case: xschem's long form with quoted expressions and a continuation; u suffix; nf and m
.SUBCKT fx_forms A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.72 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 mult=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15u W=0.42u nf=1 m=2
.ENDS fx_forms
