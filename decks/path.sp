* otdrift path deck: ${design} at ${corner}
${models}
.temp ${temp}
${includes}
vvpwr vpwr 0 ${vdd}
${sources}
${instances}
${loads}
.end
