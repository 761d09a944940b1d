* Alkeep test inverter (hand-written): ports A Y VPWR VGND KAPWR VBN VPB VNB
.subckt tinv A Y VPWR VGND KAPWR VBN VPB VNB
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tinv
