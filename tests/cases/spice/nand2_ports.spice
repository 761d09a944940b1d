* Damaged: ports out of contract order (Y before B)
.subckt tnand2 A Y B VPWR VGND KAPWR VBN VPB VNB
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tnand2
