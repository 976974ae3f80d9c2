* ebufn_always_driven: the ports of sky130_fd_sc_hd__ebufn_1, but a plain
* two-stage buffer of A whose output Z is driven in every state; TE_B
* reaches no device. It must be refused as a three-state cell.
.subckt ebufn_always_driven A TE_B VGND VNB VPB VPWR Z
XMN0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 Z an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Z an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
