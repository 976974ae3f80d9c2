* rc_stages: first-order RC stages behind an ideal buffer, so that each stage
* loads nothing before it and the path delay has a closed form
.subckt rc_fast A VGND VNB VPB VPWR Y
e_buffer m VGND A VGND 1
r_stage m Y 10k
c_stage Y VGND 20f
.ends

.subckt rc_slow A VGND VNB VPB VPWR Y
e_buffer m VGND A VGND 1
r_stage m Y 10k
c_stage Y VGND 50f
.ends
