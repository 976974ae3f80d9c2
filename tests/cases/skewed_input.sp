* skewed_input: Y = !(A & B), with A coupled into a node that falls fast and rises slowly
.subckt skewed_input A B VGND VNB VPB VPWR Y
* A's own capacitance
c_a A VGND 5f

* Couple A into n_miller, which falls through 100 ohms and rises through 25k
c_couple A n_miller 10f
c_miller n_miller VGND 90f
s_miller_down n_miller n_miller_down A VGND above_low
r_miller_down n_miller_down VGND 100
s_miller_up VPWR n_miller_up VPWR A above_high
r_miller_up n_miller_up n_miller 25k

* NAND output through 20k each way. Y is kept slow because its edges set the
* half window of the bench, which must also let n_miller settle.
s_y_up_a VPWR n_y_up VPWR A on_above
s_y_up_b VPWR n_y_up VPWR B on_above
r_y_up n_y_up Y 20k
s_y_down_a Y n_y_series A VGND on_above
s_y_down_b n_y_series n_y_down B VGND on_above
r_y_down n_y_down VGND 20k
c_y Y VGND 100f

* supply leakage, a fixed part and one switched in by each input
r_leak VPWR VGND 2meg
s_leak_a VPWR n_leak_a A VGND on_above
r_leak_a n_leak_a VGND 1meg
s_leak_b VPWR n_leak_b B VGND on_above
r_leak_b n_leak_b VGND 500k

* The n_miller switches act close to the low rail, so that the pull-up closes
* only in the last 2.5% of a falling edge of A. They are never on together.
.model above_low sw vt=0.1 vh=0.005 ron=1 roff=1e12
.model above_high sw vt=1.75 vh=0.005 ron=1 roff=1e12
.model on_above sw vt=1.0 vh=0.01 ron=1 roff=1e12
.ends
