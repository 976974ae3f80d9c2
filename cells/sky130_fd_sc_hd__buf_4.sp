* sky130_fd_sc_hd__buf_4: X = A, two inverters in a driver chain with a taper of about 3
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
XMN0_0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0_0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN0_1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0_1 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1_0 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_0 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1_1 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_1 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1_2 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_2 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1_3 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_3 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
