* otdrift bench: ${cell} at ${corner}
.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"
vvpwr vpwr 0 ${vdd}
${sources}
xdut ${ports} ${cell}
${loads}
${forces}
.end
