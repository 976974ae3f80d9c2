* sky130_fd_sc_hd__ebufn_1: Z = A while TE_B is low, else high impedance
* A and TE_B each drive an inverter. The output is a clocked inverter of an
* with its pFET enable at VPWR and its nFET enable at Z.
.subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNE te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPT pz TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPD Z an pz VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNT Z te nz VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND nz an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
