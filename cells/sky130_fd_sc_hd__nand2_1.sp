* sky130_fd_sc_hd__nand2_1: Y = !(A & B); A drives the nFET next to Y
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
