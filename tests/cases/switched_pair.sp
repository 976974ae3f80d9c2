* switched_pair: Y follows A and Z is its complement, each switched between the rails
.subckt switched_pair A VGND VNB VPB VPWR Y Z
* Y pulls up while A is high and down while A is low
s_y_up VPWR n_y_up A VGND on_above
r_y_up n_y_up Y 20k
s_y_down Y n_y_down VPWR A on_above
r_y_down n_y_down VGND 5k
c_y Y VGND 50f

* Z pulls up while A is low and down while A is high
s_z_up VPWR n_z_up VPWR A on_above
r_z_up n_z_up Z 10k
s_z_down Z n_z_down A VGND on_above
r_z_down n_z_down VGND 25k
c_z Z VGND 30f

* supply leakage
r_leak VPWR VGND 2meg

* Each switch closes once its control exceeds 1 V, so the pull-up and the
* pull-down of a node are never on together and no crowbar current flows.
.model on_above sw vt=1.0 vh=0.01 ron=1 roff=1e12
.ends
