* sky130_fd_sc_hd__mux2_1: X = S ? A1 : A0
* an AND-OR-invert of A0 with sb and A1 with S, then an output inverter
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 xb A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0S n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 xb A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1S n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0S p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0 xb A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1S p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 xb A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
