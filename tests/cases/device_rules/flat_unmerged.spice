* case: two nfet fingers of 0.36 with different gates are not parallel: each group 0.36
.subckt fx A B VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends
