* Alkeep test decap: nfet gate on VPWR, source/drain on VGND; pfet gate on VGND, source/drain on VPWR
.subckt tdecap VPWR VGND KAPWR VBN VPB VNB
XN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=1
XP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=1
.ends tdecap
