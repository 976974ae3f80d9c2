* nor2_case: Y = !(A | B) with a series pFET stack, A on the upper pFET at VPWR
.subckt nor2_case A B VGND VNB VPB VPWR Y
XMPA mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
