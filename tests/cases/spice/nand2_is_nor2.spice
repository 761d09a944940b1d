* Damaged: named tnand2 but wired as a nor2 (series pfets, parallel nfets)
.subckt tnand2 A B Y VPWR VGND KAPWR VBN VPB VNB
XPA mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B mid VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tnand2
