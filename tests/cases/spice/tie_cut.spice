* Damaged: the LO pull-down's source is cut from VGND
.subckt ttie HI LO VPWR VGND KAPWR VBN VPB VNB
XP HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN LO VPWR cut VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ttie
