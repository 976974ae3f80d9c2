* Disable of sky130_fd_sc_hd__ebufn_1, written by hand for tests/test_three_state.py.
* Each copy of the cell drives Z against an ideal source at the opposite rail,
* and TE_B rises once, as a straight ramp, from start to ramp_end. The test
* fills in the fields with string.Template.
.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"
vvpwr vpwr 0 ${vdd}
v_te_b te_b 0 pwl(0 0 ${start} 0 ${ramp_end} ${vdd})

* x_one drives Z high (A = 1) into a source at 0 V: the 1 to Z edge
v_a_one a_one 0 ${vdd}
v_hold_one z_one 0 0
x_one a_one te_b 0 0 vpwr vpwr z_one ${cell}

* x_zero drives Z low (A = 0) against a source at VDD: the 0 to Z edge
v_a_zero a_zero 0 0
v_hold_zero z_zero 0 ${vdd}
x_zero a_zero te_b 0 0 vpwr vpwr z_zero ${cell}
.end
