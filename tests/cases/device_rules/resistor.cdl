* case: a kit resistor and a plain SPICE resistor
.subckt fx A VGND Y
XR1 Y A VGND sky130_fd_pr__res_generic_po W=0.33 L=1
R2 Y VGND 1k
.ends
