* otdrift path deck: ${design} at ${corner}
.lib "${models}" ${process}
.temp ${temp}
${includes}
vvpwr vpwr 0 ${vdd}
${sources}
${instances}
${loads}
.end
