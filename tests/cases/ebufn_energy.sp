* TE_B energies of sky130_fd_sc_hd__ebufn_1, written by hand for
* tests/test_three_state_energy.py. Two copies of the cell each have a supply
* of their own. A switch holds each Z at the rail opposite to the one that A
* drives it to, and opens just before TE_B falls. TE_B falls (enable) and
* rises again (disable). The test fills in the fields with string.Template.
.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"
.options method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-18 gmin=1e-15
v_te_b te_b 0 pwl(${te_b})
v_hold hold 0 pwl(${hold})
.model s_hold sw vt=0.9 vh=0.1 ron=100 roff=1e20

* x_one: A high, Z held low, so Z rises when enabled
v_vpwr_one vpwr_one 0 ${vdd}
v_a_one a_one 0 ${vdd}
x_one a_one te_b 0 0 vpwr_one vpwr_one z_one ${cell}
c_one z_one 0 ${load}
s_one z_one 0 hold 0 s_hold

* x_zero: A low, Z held high, so Z falls when enabled
v_vpwr_zero vpwr_zero 0 ${vdd}
v_a_zero a_zero 0 0
x_zero a_zero te_b 0 0 vpwr_zero vpwr_zero z_zero ${cell}
c_zero z_zero 0 ${load}
s_zero z_zero rail_zero hold 0 s_hold
v_rail_zero rail_zero 0 ${vdd}
.end
