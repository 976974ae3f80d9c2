* max_capacitance check: ${cell} into ${load} with the fastest input, both edges
.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"
vvpwr vpwr 0 ${vdd}
va a 0 pwl(${wave})
xdut ${ports} ${cell}
cload x 0 ${load}
.end
