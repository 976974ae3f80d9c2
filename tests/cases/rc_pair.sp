* rc_pair: Y and Z follow A through first-order RC filters
.subckt rc_pair A VGND VNB VPB VPWR Y Z
* 1 ns filter on Y
r_y A Y 10k
c_y Y VGND 100f
* 100 ns filter on Z, far beyond the longest settling window
r_z A Z 1meg
c_z Z VGND 100f
.ends
