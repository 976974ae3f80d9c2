* ebufn_ideal_cap: the ports of sky130_fd_sc_hd__ebufn_1 with an ideal 5 fF
* capacitor on Z and nothing that drives Z. Z floats in every state, so the
* charge that a source ramping Z delivers is 5 fF times the swing. A and TE_B
* reach no element; the bench's sources hold them.
.subckt ebufn_ideal_cap A TE_B VGND VNB VPB VPWR Z
c_z Z VGND 5f

* ngspice needs a DC path at Z besides the bench's force, whose conductance is
* v(g_z) and so 0 at the first iterate of an operating point: with the
* capacitor alone, ngspice warns "singular matrix: check node p_z" (and
* recovers by gmin stepping), and the session stops on the warning. 1 TOhm
* carries at most 1.8 pA, under 4e-22 C over a 200 ps ramp, 5e-8 of the 9 fC
* that the capacitor takes.
r_z Z VGND 1e12
.ends
