* case: the kit's spice units (w=840000u, no .option scale: 0.84 um under the models' scale)
.subckt fx A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=720000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends
