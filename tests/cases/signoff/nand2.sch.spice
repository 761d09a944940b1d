* Hand-written reference for the sign-off test NAND2: A next to VGND, pull-ups W 1.0 (A) and 0.65 (B).
.subckt nand2 A B Y VPWR VGND
XN1 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B mid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
