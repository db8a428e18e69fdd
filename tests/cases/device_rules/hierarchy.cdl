* case: a cell built of another subcircuit (not a device) and one undefined cell
.subckt fx_inv A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
.ends
.subckt fx_buf A VGND VNB VPB VPWR X
X1 A VGND VNB VPB VPWR n fx_inv
X2 n VGND VNB VPB VPWR X nokit_inv_1
.ends
