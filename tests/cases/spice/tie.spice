* Alkeep test tie cell: HI through an on pfet (gate on VGND), LO through an on nfet (gate on VPWR)
.subckt ttie HI LO VPWR VGND KAPWR VBN VPB VNB
XP HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ttie
