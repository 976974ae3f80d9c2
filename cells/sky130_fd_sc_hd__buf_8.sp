* sky130_fd_sc_hd__buf_8: X = A, two inverters in a driver chain with a taper of about 3
* each stage is one device of m equal fingers in parallel, which ngspice
* evaluates once and scales, where separate fingers cost one evaluation each
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
XMN0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XMP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4
XMN1 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
XMP1 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=8
.ends
