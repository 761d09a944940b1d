* Damaged: each gate is cut from the opposite rail and shorted to its own (plates shorted)
.subckt tdecap VPWR VGND KAPWR VBN VPB VNB
XN VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=1
XP VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=1
.ends tdecap
