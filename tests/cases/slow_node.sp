* slow_node: Y follows A through switches, and a node behind 1 Meg charges
* from VPWR while A is low and is emptied to VGND while A is high
.subckt slow_node A VGND VNB VPB VPWR Y
* Y pulls up while A is high and down while A is low
s_y_up VPWR n_y_up A VGND on_above
r_y_up n_y_up Y 5k
s_y_down Y n_y_down VPWR A on_above
r_y_down n_y_down VGND 5k
c_y Y VGND 20f

* a 10 ns node, far slower than any energy window of this cell
s_slow_up VPWR n_slow_up VPWR A on_above
r_slow n_slow_up n_slow 1meg
c_slow n_slow VGND 10f
s_slow_down n_slow VGND A VGND on_above

* supply leakage
r_leak VPWR VGND 1g

* Each switch closes once its control exceeds 1 V.
.model on_above sw vt=1.0 vh=0.01 ron=1 roff=1e12
.ends
