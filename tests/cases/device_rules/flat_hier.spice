* case: a netlist that is not flat
.subckt fx_inv A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
.ends
.subckt fx A VGND VNB Y
X1 A VGND VNB Y fx_inv
.ends
