* current into the force of a three-state output at a DC operating point
option gmin=1e-15
op
print i(v_sense_${pin})
option gmin=1e-12
