* gate_divider: an inverter whose pFET gate sits on a divider of VPWR and A
.subckt gate_divider A VGND VNB VPB VPWR Y
r_top VPWR half 10k
r_bottom half A 10k
XMP Y half VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
