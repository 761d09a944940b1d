* Damaged: the inverter's pull-up gate is tied to VGND (always on) and fights the pull-down when A=1
.subckt tinv A Y VPWR VGND KAPWR VBN VPB VNB
XP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tinv
