* case: w=0.72u with no scale reads as 7.2e-7 um: a unit slip, an error
.subckt fx A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.72u l=0.15
.ends
