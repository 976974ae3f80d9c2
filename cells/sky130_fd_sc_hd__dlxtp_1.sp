* sky130_fd_sc_hd__dlxtp_1: Q follows D while GATE is high and holds while GATE is low
* GATE drives gn and then g; D drives dn. A clocked inverter of dn, on while
* GATE is high, drives the storage node m; m drives mb, which drives Q and a
* clocked inverter back onto m, on while GATE is low.
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
XMNG gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPG gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNGB g gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPGB g gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMND dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNI ni dn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNIG m g ni VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI pi dn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPIG m gn pi VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNF nf mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFG m gn nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPF pf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPFG m g pf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNQ Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
