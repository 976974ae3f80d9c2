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
.end
