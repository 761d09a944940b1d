* Hand-written reference for the sign-off test inverter (not derived from the layout).
.subckt inv A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
