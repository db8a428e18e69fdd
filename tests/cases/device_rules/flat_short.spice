* case: nfet fingers 0.36 and 0.355 (finger and total short); pfet fingers 0.415 and 0.42
.subckt fx A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.355 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.415 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
