* otdrift bench: ${cell} at ${corner}
${models}
.temp ${temp}
* the longest step follows the output edge, so the truncation error check must
* resolve an inner node that a fast input moves faster than that
.options reltol=1e-4 trtol=1
.include "${netlist}"
vvpwr vpwr 0 ${vdd}
${sources}
xdut ${ports} ${cell}
${loads}
${forces}
* supply charge: c_charge takes a copy of the supply current, so ngspice
* integrates it by the same rule as every charge of the cell, including the
* backward Euler step that follows each input corner. The 1 V bias keeps the
* capacitor's own charge so large that its truncation check never cuts a step,
* and the copy starts after the operating point.
b_charge 0 supply_charge i=i(vvpwr)*(time > 0 ? 1 : 0)
c_charge supply_charge 0 ${charge_farads}
r_charge supply_charge charge_bias 1e12
v_charge_bias charge_bias 0 1
.end
