* sky130_fd_sc_hd__buf_1: X = A, a small input stage into an x1 output stage
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
XMN0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
