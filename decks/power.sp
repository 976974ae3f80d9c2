* charge drawn from the supply over one output edge
meas tran supply_charge integ i(vvpwr) from=${start} to=${stop}
